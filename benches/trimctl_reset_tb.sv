`timescale 1ns / 1ps

module trimctl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [1:0]  command = 2'd0;
  logic        busy;
  logic        done;
  logic        fail;
  logic [4:0]  one_code;
  logic [4:0]  zero_code;
  logic [4:0]  code;
  logic [3:0]  wa;
  logic        we;
  logic [15:0] d;
  logic [3:0]  ra;
  logic        re;
  logic [4:0]  trim;
  logic [15:0] q = 16'd0;

  int unknown_outputs = 0;
  int checks = 0;

  saurel_trimctl dut (.*);

  // 50 MHz, high 4 ns
  always begin
    clk = 1'b1;
    #4;
    clk = 1'b0;
    #16;
  end

  // Q stand-in
  // A plain 16-word store, written and read on the macro's edges, drives Q. It stands in for the macro, whose
  // analog behaviour a reset test does not need.
  logic [15:0] store [16];
  logic [3:0]  read_row;
  logic        read_enable = 1'b0;

  initial
    for (int i = 0; i < 16; i++)
      store[i] = 16'd0;

  always @(posedge clk) begin
    read_row <= ra;
    read_enable <= re;
  end

  always @(negedge clk) begin
    if (read_enable)
      q <= #2.8 store[read_row];
    if (we)
      store[wa] <= d;
  end

  // output check
  task automatic check_outputs;
    checks++;
    if ($isunknown(busy))      unknown_outputs++;
    if ($isunknown(done))      unknown_outputs++;
    if ($isunknown(fail))      unknown_outputs++;
    if ($isunknown(one_code))  unknown_outputs++;
    if ($isunknown(zero_code)) unknown_outputs++;
    if ($isunknown(code))      unknown_outputs++;
    if ($isunknown(wa))        unknown_outputs++;
    if ($isunknown(we))        unknown_outputs++;
    if ($isunknown(d))         unknown_outputs++;
    if ($isunknown(ra))        unknown_outputs++;
    if ($isunknown(re))        unknown_outputs++;
    if ($isunknown(trim))      unknown_outputs++;
  endtask

  // checked on both edges from a release until the next reset
  logic watching = 1'b0;

  always @(clk)
    if (watching) begin
      #1;
      check_outputs();
    end

  task automatic release_reset;
    @(negedge clk);
    #3;
    rst_n = 1'b1;
    check_outputs();
    watching = 1'b1;
  endtask

  task automatic issue(input logic [1:0] value);
    @(posedge clk);
    #1;
    command = value;
    start = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
  endtask

  initial begin
    // power-up reset
    #7;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    repeat (5) @(posedge clk);

    // reset in the middle of the ones search's first reads
    issue(2'd0);
    wait (re === 1'b1);
    repeat (5) @(posedge clk);
    if (busy !== 1'b1)
      $fatal(1, "the search was not under way when reset was asserted");
    #7;
    watching = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset();
    if (busy !== 1'b0 || done !== 1'b0 || re !== 1'b0 || we !== 1'b0)
      $fatal(1, "the controller did not return to idle after reset");

    // a whole search after the release
    issue(2'd0);
    fork
      wait (done === 1'b1);
      begin
        #2ms;
        $fatal(1, "the search did not finish");
      end
    join_any
    disable fork;
    repeat (3) @(posedge clk);

    if (checks < 100)
      $fatal(1, "only %0d output checks ran", checks);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
