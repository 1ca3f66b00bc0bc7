// A bench that stops on $fatal after its count line.
module fatal_tb;
  initial begin
    $display("case: first");
    $display("cases = 1");
    $display("failures = 0");
    #10 $fatal(1, "time-out");
  end
endmodule
