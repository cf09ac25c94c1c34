module saurel_trimctl #(
  parameter int HOLD_CYCLES = 250,
  parameter int SETTLE_CYCLES = 25
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic [1:0]  command,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [4:0]  one_code,
  output logic [4:0]  zero_code,
  output logic [4:0]  code,

  output logic [3:0]  wa,
  output logic        we,
  output logic [15:0] d,
  output logic [3:0]  ra,
  output logic        re,
  output logic [4:0]  trim,
  input  logic [15:0] q
);

  localparam logic [1:0] SEARCH_ONES  = 2'd0;
  localparam logic [1:0] SEARCH_ZEROS = 2'd1;
  localparam logic [1:0] PROGRAM      = 2'd2;

  // TRIM changes ahead of the writes, so the wait before the reads covers the ladder's settling too
  localparam int WAIT_CYCLES = HOLD_CYCLES > SETTLE_CYCLES ? HOLD_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES);

  typedef enum logic [2:0] {IDLE, SETUP, WRITE, HOLD, READ, CHECK} state_t;

  state_t                state;
  logic [1:0]            job;
  logic                  level;
  logic                  first;
  logic [4:0]            low;
  logic [4:0]            high;
  logic [3:0]            row;
  logic [COUNT_BITS-1:0] count;
  logic                  read_enable;
  logic [3:0]            read_row;
  logic                  pending;
  logic                  error;
  logic                  start_last;

  logic [5:0] bound_sum;
  logic [5:0] code_sum;
  logic [4:0] probe;
  logic       searching;

  assign busy = state != IDLE;
  assign searching = job != PROGRAM;

  // probe code
  // the ones search rounds the midpoint down and the zeros search rounds it up, so neither stalls on adjacent bounds
  assign bound_sum = low + high + {5'd0, ~level};

  // six bits, so the carry of two high codes is kept
  assign code_sum = one_code + zero_code;

  always_comb begin
    if (!searching)
      probe = code;
    else if (first)
      probe = level ? 5'd31 : 5'd0;
    else
      probe = bound_sum[5:1];
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      job         <= SEARCH_ONES;
      level       <= 1'b1;
      first       <= 1'b0;
      low         <= 5'd0;
      high        <= 5'd0;
      row         <= 4'd0;
      count       <= '0;
      read_enable <= 1'b0;
      read_row    <= 4'd0;
      pending     <= 1'b0;
      error       <= 1'b0;
      start_last  <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      one_code    <= 5'd31;
      zero_code   <= 5'd0;
      code        <= 5'd0;
      wa          <= 4'd0;
      we          <= 1'b0;
      d           <= 16'd0;
      trim        <= 5'd0;
    end else begin
      start_last <= start;

      // read check
      // Q is checked at the second rising edge after read_enable is set, once the macro's strobe has passed
      pending <= read_enable;
      if (pending && q != {16{level}})
        error <= 1'b1;

      case (state)
        IDLE: begin
          if (start && !start_last) begin
            job  <= command;
            done <= 1'b0;
            first <= 1'b1;
            low   <= 5'd0;
            high  <= 5'd31;
            case (command)
              SEARCH_ONES: begin
                level <= 1'b1;
                state <= SETUP;
              end
              SEARCH_ZEROS: begin
                level <= 1'b0;
                state <= SETUP;
              end
              PROGRAM: begin
                level <= 1'b1;
                if (one_code > zero_code) begin
                  fail <= 1'b1;
                  done <= 1'b1;
                end else begin
                  code  <= code_sum[5:1];
                  state <= SETUP;
                end
              end
              default: done <= 1'b1;
            endcase
          end
        end

        SETUP: begin
          if (searching && !first && low == high) begin
            if (level)
              one_code <= low;
            else
              zero_code <= low;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            trim  <= probe;
            row   <= 4'd0;
            error <= 1'b0;
            state <= WRITE;
          end
        end

        WRITE: begin
          wa  <= row;
          we  <= 1'b1;
          d   <= {16{level}};
          row <= row + 4'd1;
          if (row == 4'd15) begin
            count <= '0;
            state <= HOLD;
          end
        end

        HOLD: begin
          we    <= 1'b0;
          d     <= {16{~level}};
          count <= count + 1'b1;
          if (count == COUNT_BITS'(WAIT_CYCLES - 1))
            state <= READ;
        end

        READ: begin
          read_enable <= 1'b1;
          read_row    <= row;
          row         <= row + 4'd1;
          if (row == 4'd15)
            state <= CHECK;
        end

        CHECK: begin
          read_enable <= 1'b0;
          if (!read_enable && !pending) begin
            if (!searching) begin
              if (error || !level) begin
                fail  <= fail | error;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                level <= 1'b0;
                state <= SETUP;
              end
            end else if (first) begin
              first <= 1'b0;
              if (error) begin
                fail  <= 1'b1;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                state <= SETUP;
              end
            end else begin
              if (level) begin
                if (error)
                  low <= trim + 5'd1;
                else
                  high <= trim;
              end else begin
                if (error)
                  high <= trim - 5'd1;
                else
                  low <= trim;
              end
              state <= SETUP;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // read port
  // RA and RE are launched on the falling edge, so they are steady across the rising edge that captures them
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ra <= 4'd0;
      re <= 1'b0;
    end else begin
      ra <= read_row;
      re <= read_enable;
    end
  end

endmodule
