module counted_tb;
  initial begin
    $display("failures = 3");
    $finish;
  end
endmodule
