// Reset test of kapseg_ctrl: unknown outputs from the moment reset is applied, one controller a case.
`timescale 1ns / 1ps

// Counts the output bits that are X or Z, 1 ps after time zero, every clock edge and every input
// change, once ARMED says that reset has been applied.
module reset_watch #(
    parameter NAME = "case"
) (
    input logic       clk,
    input logic       en,
    input logic       core_ok,
    input logic [5:0] c,
    input logic [5:0] u,
    input logic       ready,
    input logic       armed
);

  int checks = 0;
  int unknown = 0;
  realtime first_unknown = -1.0;

  task automatic look();
    int count = 0;
    if (!armed) return;
    checks++;
    for (int k = 0; k < 6; k++) if ($isunknown(u[k])) count++;
    if ($isunknown(ready)) count++;
    if (count > 0 && first_unknown < 0.0) first_unknown = $realtime;
    unknown += count;
  endtask

  initial #0.001 look();

  always @(posedge clk or negedge clk or en or core_ok or c or armed) begin
    #0.001;
    look();
  end

endmodule


module kapseg_ctrl_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real END_NS = 160000.0;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // EN high from time zero, core_ok rising once the analog start-up is done
  logic en_late = 1'b1;
  logic core_ok_late = 1'b0;
  logic [5:0] c_late = 6'b111000;
  logic armed_late = 1'b1;
  logic [5:0] u_late;
  logic ready_late;
  kapseg_ctrl dut_late (.clk, .en(en_late), .core_ok(core_ok_late), .c(c_late), .u(u_late),
                        .ready(ready_late));
  reset_watch #("EN high from time zero, core_ok rising at 5.3 us") watch_late (
      .clk, .en(en_late), .core_ok(core_ok_late), .c(c_late), .u(u_late), .ready(ready_late),
      .armed(armed_late));
  initial #5300 core_ok_late = 1'b1;

  // EN low at time zero, then high, low and high before the first clock edge
  logic en_toggle = 1'b0;
  logic core_ok_toggle = 1'b1;
  logic [5:0] c_toggle = 6'b111111;
  logic armed_toggle = 1'b1;
  logic [5:0] u_toggle;
  logic ready_toggle;
  kapseg_ctrl dut_toggle (.clk, .en(en_toggle), .core_ok(core_ok_toggle), .c(c_toggle), .u(u_toggle),
                          .ready(ready_toggle));
  reset_watch #("EN low, high, low and high before the first clock edge") watch_toggle (
      .clk, .en(en_toggle), .core_ok(core_ok_toggle), .c(c_toggle), .u(u_toggle), .ready(ready_toggle),
      .armed(armed_toggle));
  initial begin
    #100 en_toggle = 1'b1;
    #100 en_toggle = 1'b0;
    #100 en_toggle = 1'b1;
  end

  // EN and core_ok high at time zero, so nothing is known until EN's low pulse before the first edge
  logic en_pulse = 1'b1;
  logic core_ok_pulse = 1'b1;
  logic [5:0] c_pulse = 6'b000000;
  logic armed_pulse = 1'b0;
  logic [5:0] u_pulse;
  logic ready_pulse;
  kapseg_ctrl dut_pulse (.clk, .en(en_pulse), .core_ok(core_ok_pulse), .c(c_pulse), .u(u_pulse),
                         .ready(ready_pulse));
  reset_watch #("EN and core_ok high at time zero, EN low from 150 to 250 ns") watch_pulse (
      .clk, .en(en_pulse), .core_ok(core_ok_pulse), .c(c_pulse), .u(u_pulse), .ready(ready_pulse),
      .armed(armed_pulse));
  initial begin
    #150 en_pulse = 1'b0;
    armed_pulse = 1'b1;
    #100 en_pulse = 1'b1;
  end

  // no clock until 10.2 us, while EN and core_ok rise at 3 and 6 us
  logic clk_late = 1'b0;
  logic en_still = 1'b0;
  logic core_ok_still = 1'b0;
  logic [5:0] c_still = 6'b111111;
  logic armed_still = 1'b1;
  logic [5:0] u_still;
  logic ready_still;
  kapseg_ctrl dut_still (.clk(clk_late), .en(en_still), .core_ok(core_ok_still), .c(c_still), .u(u_still),
                         .ready(ready_still));
  reset_watch #("clock stopped until 10.2 us, EN rising at 3 us and core_ok at 6 us") watch_still (
      .clk(clk_late), .en(en_still), .core_ok(core_ok_still), .c(c_still), .u(u_still),
      .ready(ready_still), .armed(armed_still));
  initial begin
    #3000 en_still = 1'b1;
    #3000 core_ok_still = 1'b1;
    #4200 forever #(PERIOD / 2) clk_late = ~clk_late;
  end

  // the word unknown until 2 us after core_ok rises, as the comparators have no supply before
  logic en_word = 1'b1;
  logic core_ok_word = 1'b0;
  logic [5:0] c_word = 6'bxxxxxx;
  logic armed_word = 1'b1;
  logic [5:0] u_word;
  logic ready_word;
  kapseg_ctrl dut_word (.clk, .en(en_word), .core_ok(core_ok_word), .c(c_word), .u(u_word),
                        .ready(ready_word));
  reset_watch #("word unknown until 2 us after core_ok rises at 4.3 us") watch_word (
      .clk, .en(en_word), .core_ok(core_ok_word), .c(c_word), .u(u_word), .ready(ready_word),
      .armed(armed_word));
  initial begin
    #4300 core_ok_word = 1'b1;
    #2000 c_word = 6'b000000;
  end

  // core_ok and EN changing in the time step of a rising clock edge
  logic en_edge = 1'b1;
  logic core_ok_edge = 1'b0;
  logic [5:0] c_edge = 6'b111110;
  logic armed_edge = 1'b1;
  logic [5:0] u_edge;
  logic ready_edge;
  kapseg_ctrl dut_edge (.clk, .en(en_edge), .core_ok(core_ok_edge), .c(c_edge), .u(u_edge),
                        .ready(ready_edge));
  reset_watch #("core_ok and EN changing on rising clock edges") watch_edge (
      .clk, .en(en_edge), .core_ok(core_ok_edge), .c(c_edge), .u(u_edge), .ready(ready_edge),
      .armed(armed_edge));
  initial begin
    #3500 core_ok_edge = 1'b1;
    #57000 en_edge = 1'b0;
    #5000 en_edge = 1'b1;
    #50000 begin
      en_edge = 1'b0;
      core_ok_edge = 1'b0;
    end
    #3000 begin
      en_edge = 1'b1;
      core_ok_edge = 1'b1;
    end
  end

  // EN and core_ok dropped in HOLD, ACQUIRE, SETTLE and TRACK, and a bubble word at wake-up
  logic en_states = 1'b1;
  logic core_ok_states = 1'b0;
  logic [5:0] c_states = 6'b110000;
  logic armed_states = 1'b1;
  logic [5:0] u_states;
  logic ready_states;
  kapseg_ctrl dut_states (.clk, .en(en_states), .core_ok(core_ok_states), .c(c_states), .u(u_states),
                          .ready(ready_states));
  reset_watch #("EN and core_ok dropped in every state, bubble word at wake-up") watch_states (
      .clk, .en(en_states), .core_ok(core_ok_states), .c(c_states), .u(u_states), .ready(ready_states),
      .armed(armed_states));
  initial begin
    #2300 core_ok_states = 1'b1;
    // HOLD
    #10000 en_states = 1'b0;
    #1 en_states = 1'b1;
    // ACQUIRE, with a bubble word until 60.7 us
    c_states = 6'b110100;
    #22000 core_ok_states = 1'b0;
    #400 core_ok_states = 1'b1;
    #26000 c_states = 6'b110000;
    // SETTLE
    #5000 en_states = 1'b0;
    #2500 en_states = 1'b1;
    // TRACK
    #50000 core_ok_states = 1'b0;
    #1 core_ok_states = 1'b1;
  end

  int cases = 0;
  int checks = 0;
  int unknown_outputs = 0;

  task automatic report(input string name, input int case_checks, input int case_unknown,
                        input realtime first);
    cases++;
    checks += case_checks;
    unknown_outputs += case_unknown;
    $display("case: %0s: %0d checks, %0d unknown output bits", name, case_checks, case_unknown);
    if (case_unknown > 0)
      $display("failure: %0s: %0d unknown output bits, the first at %0.3f us", name, case_unknown,
               first / 1000.0);
  endtask

  initial begin
    #(END_NS);
    report(watch_late.NAME, watch_late.checks, watch_late.unknown, watch_late.first_unknown);
    report(watch_toggle.NAME, watch_toggle.checks, watch_toggle.unknown, watch_toggle.first_unknown);
    report(watch_pulse.NAME, watch_pulse.checks, watch_pulse.unknown, watch_pulse.first_unknown);
    report(watch_still.NAME, watch_still.checks, watch_still.unknown, watch_still.first_unknown);
    report(watch_word.NAME, watch_word.checks, watch_word.unknown, watch_word.first_unknown);
    report(watch_edge.NAME, watch_edge.checks, watch_edge.unknown, watch_edge.first_unknown);
    report(watch_states.NAME, watch_states.checks, watch_states.unknown, watch_states.first_unknown);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
