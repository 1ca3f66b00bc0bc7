// Known output of the main bench: four cases, three failures.
module kapseg_ctrl_tb;
  initial begin
    $display("case: first");
    $display("failure: first: u 000111 where the reference gives u 000110 at 1.000 us");
    $display("case: second (failed)");
    $display("failure: second: READY rose at edge 35 after the release, not at 36 at 2.000 us");
    $display("failure: second: u 000001 READY 0 on a word that is not a thermometer code at 3.000 us");
    $display("case: third (failed)");
    $display("case: fourth");
    $display("cases = 4");
    $display("failures = 3");
    $finish(0);
  end
endmodule
