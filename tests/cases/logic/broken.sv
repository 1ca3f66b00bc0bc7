// A bench that does not compile.
module broken_tb;
  initial begin
    $display("cases = 1")
  end
endmodule
