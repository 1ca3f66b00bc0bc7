// A bench that ends without its failure count.
module no_count_tb;
  initial begin
    $display("case: first");
    $display("cases = 1");
    $finish(0);
  end
endmodule
