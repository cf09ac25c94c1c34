`timescale 1ns / 1ps

module trimctl_tb;

  localparam logic [1:0] SEARCH_ONES  = 2'd0;
  localparam logic [1:0] SEARCH_ZEROS = 2'd1;
  localparam logic [1:0] PROGRAM      = 2'd2;

  localparam real ONES_HIGH = 3.75;
  localparam real ZEROS_HIGH = 4.25;
  localparam int COMMAND_LIMIT = 8000;

  // defect sites
  localparam int WEAK_ROW = 9;
  localparam int WEAK_ONE_BIT = 3;
  localparam int WEAK_ZERO_BIT = 12;
  localparam int STUCK_LOW_ROW = 15;
  localparam int STUCK_LOW_BIT = 5;
  localparam int STUCK_HIGH_ROW = 0;
  localparam int STUCK_HIGH_BIT = 10;

  int failures = 0;

  // clock
  // the high time sets the strobe, and the tester moves it with the temperature between the searches
  real high_time = 4.0;
  logic clk = 1'b0;

  always begin
    clk = 1'b1;
    #(high_time);
    clk = 1'b0;
    #(20.0 - high_time);
  end

  // controller
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  command = SEARCH_ONES;
  logic        busy;
  logic        done;
  logic        fail;
  logic [4:0]  one_code;
  logic [4:0]  zero_code;
  logic [4:0]  code;
  logic [3:0]  ctl_wa;
  logic        ctl_we;
  logic [15:0] ctl_d;
  logic [3:0]  ctl_ra;
  logic        ctl_re;
  logic [4:0]  ctl_trim;
  logic [15:0] ctl_q;

  saurel_trimctl dut (
    .clk, .rst_n, .start, .command, .busy, .done, .fail, .one_code, .zero_code, .code,
    .wa(ctl_wa), .we(ctl_we), .d(ctl_d), .ra(ctl_ra), .re(ctl_re), .trim(ctl_trim), .q(ctl_q)
  );

  // macro ports
  // the bench takes them over for its own reference reads of the model's levels
  logic        own = 1'b0;
  logic [3:0]  own_wa = 4'd0;
  logic        own_we = 1'b0;
  logic [15:0] own_d = 16'd0;
  logic [3:0]  own_ra = 4'd0;
  logic        own_re = 1'b0;
  logic [4:0]  own_trim = 5'd0;

  int ladder_shift = 0;
  int weak_one_below = 0;
  int weak_zero_above = 31;
  bit stuck_low = 1'b0;
  bit stuck_high = 1'b0;

  function automatic logic [4:0] shifted(input logic [4:0] value);
    int moved;
    moved = int'(value) + ladder_shift;
    if (moved < 0) moved = 0;
    if (moved > 31) moved = 31;
    return moved[4:0];
  endfunction

  wire [3:0]  wa = own ? own_wa : ctl_wa;
  wire        we = own ? own_we : ctl_we;
  wire [15:0] d = own ? own_d : ctl_d;
  wire [3:0]  ra = own ? own_ra : ctl_ra;
  wire        re = own ? own_re : ctl_re;
  wire [4:0]  trim = own ? own_trim : shifted(ctl_trim);
  logic [15:0] q;

  // Icarus passes no string parameter down, so the model reads its default file or the one named by +params=
  saurel_model model (.clk, .wa, .we, .d, .ra, .re, .trim, .q);

  // part defects on Q
  // A weak cell reads wrong only on the side of the code where its level lies, and only with the data that
  // makes it weak, so the bench keeps a copy of what each row holds.
  logic [15:0] shadow [16];
  logic [3:0]  read_row;
  logic        read_held = 1'b0;
  logic [3:0]  strobe_row;
  logic        strobe_read = 1'b0;
  logic [4:0]  strobe_code;

  always @(negedge clk)
    if (we === 1'b1)
      shadow[wa] <= d;

  always @(posedge clk) begin
    read_row <= ra;
    read_held <= re;
  end

  always @(negedge clk) begin
    strobe_row <= read_row;
    strobe_read <= read_held;
    strobe_code <= ctl_trim;
  end

  always_comb begin
    ctl_q = q;
    if (strobe_read && !own) begin
      if (strobe_row == WEAK_ROW && shadow[WEAK_ROW][WEAK_ONE_BIT] && int'(strobe_code) < weak_one_below)
        ctl_q[WEAK_ONE_BIT] = 1'b0;
      if (strobe_row == WEAK_ROW && !shadow[WEAK_ROW][WEAK_ZERO_BIT] && int'(strobe_code) > weak_zero_above)
        ctl_q[WEAK_ZERO_BIT] = 1'b1;
      if (stuck_low && strobe_row == STUCK_LOW_ROW)
        ctl_q[STUCK_LOW_BIT] = 1'b0;
      if (stuck_high && strobe_row == STUCK_HIGH_ROW)
        ctl_q[STUCK_HIGH_BIT] = 1'b1;
    end
  end

  // procedure checks
  realtime trim_changed = 0;
  realtime write_end [16];
  logic [15:0] written_word = 16'd0;
  bit written = 1'b0;
  bit reading = 1'b0;
  bit write_open = 1'b0;
  logic [3:0] write_row;
  int protocol_errors = 0;

  task automatic protocol_error(input string message);
    protocol_errors++;
    failures++;
    if (protocol_errors <= 10)
      $display("  protocol: %s at %0t", message, $realtime);
  endtask

  initial
    foreach (write_end[row])
      write_end[row] = -1.0e9;

  always @(ctl_trim)
    if (!own && rst_n) begin
      if (reading)
        protocol_error("TRIM changed during a read");
      trim_changed = $realtime;
    end

  always @(posedge clk) begin
    if (write_open)
      write_end[write_row] = $realtime;
    write_open = 1'b0;
    reading = 1'b0;
    if (!own && rst_n && ctl_re === 1'b1) begin
      reading = 1'b1;
      if ($realtime - trim_changed < 500.0)
        protocol_error("read within 500 ns of a code change");
      if ($realtime - write_end[ctl_ra] < 5000.0)
        protocol_error($sformatf("row %0d read after a hold under 5 us", ctl_ra));
      if ($realtime - write_end[ctl_ra] > 6000.0)
        protocol_error($sformatf("row %0d read without a fresh write", ctl_ra));
    end
  end

  always @(negedge clk)
    if (!own && rst_n) begin
      if (ctl_we === 1'b1) begin
        write_open = 1'b1;
        write_row = ctl_wa;
        written_word = ctl_d;
        written = 1'b1;
      end else if (busy && written && ctl_d !== ~written_word) begin
        protocol_error("D is not the complement of the held data");
      end
    end

  always @(model.latched)
    reading = 1'b0;

  // model levels
  // RBL at the strobe less the column's latch offset, so a cell reads one where it lies below the code's REFL
  real one_level;
  real zero_level;
  bit capture_ones = 1'b0;
  bit capture_zeros = 1'b0;
  int model_one;
  int model_zero;

  always @(model.strobe)
    if (own && model.read_enable === 1'b1)
      for (int column = 0; column < 16; column++) begin
        if (capture_ones && model.rbl[column] - model.latch_offset[column] > one_level)
          one_level = model.rbl[column] - model.latch_offset[column];
        if (capture_zeros && model.rbl[column] - model.latch_offset[column] < zero_level)
          zero_level = model.rbl[column] - model.latch_offset[column];
      end

  function automatic real reference(input int at);
    return model.tap_ratio[at] * model.vdd + model.refl_offset;
  endfunction

  // one probe driven by the bench, with the controller's timing
  task automatic own_probe(input logic level);
    @(posedge clk);
    #1;
    for (int row = 0; row < 16; row++) begin
      own_wa = row;
      own_we = 1'b1;
      own_d = {16{level}};
      @(posedge clk);
      #1;
    end
    own_we = 1'b0;
    own_d = {16{~level}};
    repeat (250) @(posedge clk);
    for (int step = 0; step <= 16; step++) begin
      @(negedge clk);
      #1;
      own_ra = step[3:0];
      own_re = step < 16;
    end
    @(posedge clk);
    #1;
  endtask

  task automatic measure_levels;
    own = 1'b1;
    own_trim = 5'd16;
    high_time = ONES_HIGH;
    one_level = -1.0e9;
    capture_ones = 1'b1;
    own_probe(1'b1);
    capture_ones = 1'b0;

    high_time = ZEROS_HIGH;
    zero_level = 1.0e9;
    capture_zeros = 1'b1;
    own_probe(1'b0);
    capture_zeros = 1'b0;
    own = 1'b0;

    model_one = 32;
    for (int at = 31; at >= 0; at--)
      if (one_level < reference(at))
        model_one = at;
    model_zero = -1;
    for (int at = 0; at < 32; at++)
      if (zero_level >= reference(at))
        model_zero = at;
    $display("model levels: held one %.4f V, held zero %.4f V, codes %0d to %0d", one_level, zero_level,
             model_one, model_zero);
  endtask

  // expected part
  function automatic bit ones_read(input int at);
    return int'(shifted(at)) >= model_one && at >= weak_one_below && !stuck_low;
  endfunction

  function automatic bit zeros_read(input int at);
    return int'(shifted(at)) <= model_zero && at <= weak_zero_above && !stuck_high;
  endfunction

  int expect_one;
  int expect_zero;
  int expect_code;
  bit expect_fail;

  task automatic expect_command(input logic [1:0] value);
    int at;
    case (value)
      SEARCH_ONES:
        if (!ones_read(31)) begin
          expect_fail = 1'b1;
        end else begin
          at = 31;
          while (at > 0 && ones_read(at - 1))
            at--;
          expect_one = at;
        end
      SEARCH_ZEROS:
        if (!zeros_read(0)) begin
          expect_fail = 1'b1;
        end else begin
          at = 0;
          while (at < 31 && zeros_read(at + 1))
            at++;
          expect_zero = at;
        end
      default:
        if (expect_one > expect_zero) begin
          expect_fail = 1'b1;
        end else begin
          expect_code = (expect_one + expect_zero) / 2;
          if (!ones_read(expect_code) || !zeros_read(expect_code))
            expect_fail = 1'b1;
        end
    endcase
  endtask

  // tester
  task automatic mismatch(input string name, input string what, input int got, input int wanted);
    failures++;
    $display("  %s: %s is %0d, expected %0d", name, what, got, wanted);
  endtask

  task automatic issue(input string name, input logic [1:0] value, input real high);
    int cycles;
    high_time = high;
    @(posedge clk);
    #1;
    command = value;
    start = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < COMMAND_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    #1;

    expect_command(value);
    if (done !== 1'b1 || busy !== 1'b0) begin
      failures++;
      $display("  %s: command %0d did not finish in %0d cycles", name, value, COMMAND_LIMIT);
    end
    if (fail !== expect_fail)
      mismatch(name, "fail", fail, expect_fail);
    if (one_code !== expect_one[4:0])
      mismatch(name, "one_code", one_code, expect_one);
    if (zero_code !== expect_zero[4:0])
      mismatch(name, "zero_code", zero_code, expect_zero);
    if (code !== expect_code[4:0])
      mismatch(name, "code", code, expect_code);
  endtask

  task automatic run_case(input string name);
    int earlier;
    earlier = failures;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3;
    rst_n = 1'b1;
    written = 1'b0;
    expect_one = 31;
    expect_zero = 0;
    expect_code = 0;
    expect_fail = 1'b0;

    issue(name, SEARCH_ONES, ONES_HIGH);
    if (!expect_fail)
      issue(name, SEARCH_ZEROS, ZEROS_HIGH);
    if (!expect_fail)
      issue(name, PROGRAM, ZEROS_HIGH);
    $display("%s: one_code %0d, zero_code %0d, code %0d, fail %0d, %0d failures", name, one_code, zero_code,
             code, fail, failures - earlier);

    ladder_shift = 0;
    weak_one_below = 0;
    weak_zero_above = 31;
    stuck_low = 1'b0;
    stuck_high = 1'b0;
  endtask

  initial begin
    int middle;
    repeat (2) @(posedge clk);
    measure_levels();
    if (model_one > 31 || model_zero < 0 || model_one >= model_zero)
      $fatal(1, "the model's window (codes %0d to %0d) is too narrow for the cases", model_one, model_zero);

    run_case("nominal");

    stuck_low = 1'b1;
    run_case("stuck_low");

    stuck_high = 1'b1;
    run_case("stuck_high");

    // one-code windows at the ends of the ladder, the part's ladder shifted to reach them
    ladder_shift = model_one;
    weak_zero_above = 0;
    run_case("window_bottom");

    ladder_shift = model_zero - 31;
    weak_one_below = 31;
    run_case("window_top");

    middle = (model_one + model_zero) / 2;
    weak_one_below = middle + 1;
    weak_zero_above = middle;
    run_case("crossed");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
