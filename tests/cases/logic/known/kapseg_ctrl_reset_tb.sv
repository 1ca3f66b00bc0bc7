// Known output of the reset test: two cases, five unknown output bits in one.
module kapseg_ctrl_reset_tb;
  initial begin
    $display("case: first: 20 checks, 5 unknown output bits");
    $display("failure: first: 5 unknown output bits, the first at 0.000 us");
    $display("case: second: 20 checks, 0 unknown output bits");
    $display("cases = 2");
    $display("checks = 40");
    $display("unknown_outputs = 5");
    $finish(0);
  end
endmodule
