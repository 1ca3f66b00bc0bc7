// Self-checking bench of kapseg_ctrl around a behavioural model of the six comparators.
`timescale 1ns / 1ps

module kapseg_ctrl_tb;

  localparam int N_HOLD = 20;
  localparam int N_SETTLE = 12;
  localparam real PERIOD = 1000.0;

  // reset synchroniser, hold-off, two equal samples, settling
  localparam int READY_EDGE = 2 + N_HOLD + 2 + N_SETTLE;
  localparam int UNITS_EDGE = READY_EDGE - N_SETTLE;
  localparam int STUCK_WINDOW = 200;

  // words at -40, 27 and 125 C, C6 first
  localparam logic [5:0] COLD = 6'b111111;
  localparam logic [5:0] ROOM = 6'b111000;
  localparam logic [5:0] HOT = 6'b000000;

  // ramp: 0.01 K every 100 ns, with a ripple smaller than the narrowest band
  localparam real RAMP_STEP_NS = 100.0;
  localparam real RAMP_STEP_K = 0.01;
  localparam real RIPPLE_K = 0.8;
  localparam real RIPPLE_NS = 7000.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic core_ok = 1'b0;
  logic [5:0] c;
  logic [5:0] u;
  logic ready;

  kapseg_ctrl #(
      .N_HOLD(N_HOLD),
      .N_SETTLE(N_SETTLE)
  ) dut (
      .clk,
      .en,
      .core_ok,
      .c,
      .u,
      .ready
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int cases = 0;
  string current_case = "start";
  int wrong = 0;

  task automatic fail(input string text);
    failures++;
    $display("failure: %s: %s at %0.3f us", current_case, text, $realtime / 1000.0);
  endtask

  task automatic open_case(input string name);
    current_case = name;
    wrong = failures;
  endtask

  // a case line, marked where the case logged a failure since FAILURES_BEFORE
  task automatic report(input string text, input int failures_before);
    if (failures == failures_before) $display("case: %s", text);
    else $display("case: %s (failed)", text);
  endtask

  // comparator model

  function automatic real threshold(input int k);
    case (k)
      0: return -28.0;
      1: return -14.0;
      2: return 4.0;
      3: return 87.0;
      4: return 102.0;
      default: return 115.0;
    endcase
  endfunction

  function automatic real hysteresis(input int k);
    case (k)
      0: return 3.0;
      1: return 2.0;
      2: return 4.0;
      3: return 2.5;
      4: return 3.5;
      default: return 2.0;
    endcase
  endfunction

  real temperature = 27.0;
  logic [5:0] word = ROOM;
  int toggles[0:5];
  real toggle_temperature[0:5];

  // faults on the word: stuck bits, or a whole word forced for a while
  logic [5:0] stuck_mask = '0;
  logic [5:0] stuck_value = '0;
  logic override = 1'b0;
  logic [5:0] override_word = '0;

  always_comb c = override ? override_word : (word & ~stuck_mask) | (stuck_value & stuck_mask);

  // Ck falls once the die is warmer than its threshold plus half the band, and rises once it is
  // colder than its threshold less half the band
  task automatic set_temperature(input real value);
    temperature = value;
    for (int k = 0; k < 6; k++) begin
      if (word[k] && value > threshold(k) + hysteresis(k) / 2) begin
        word[k] = 1'b0;
        toggles[k]++;
        toggle_temperature[k] = value;
      end else if (!word[k] && value < threshold(k) - hysteresis(k) / 2) begin
        word[k] = 1'b1;
        toggles[k]++;
        toggle_temperature[k] = value;
      end
    end
  endtask

  task automatic place_at(input real value);
    temperature = value;
    for (int k = 0; k < 6; k++) word[k] = value < threshold(k);
  endtask

  function automatic logic thermometer(input logic [5:0] w);
    for (int k = 0; k < 5; k++) if (w[k] && !w[k+1]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic [5:0] enables(input logic [5:0] w);
    logic [5:0] e;
    for (int k = 0; k < 3; k++) e[k] = w[k];
    for (int k = 3; k < 6; k++) e[k] = !w[k];
    return e;
  endfunction

  function automatic string place_name(input logic [5:0] w);
    if (w == COLD) return "-40 C";
    if (w == ROOM) return "27 C";
    return "125 C";
  endfunction

  function automatic real place_temperature(input logic [5:0] w);
    if (w == COLD) return -40.0;
    if (w == ROOM) return 27.0;
    return 125.0;
  endfunction

  function automatic string unit_list(input logic [5:0] units);
    string text = "";
    for (int k = 0; k < 6; k++)
      if (units[k]) begin
        if (text != "") text = {text, " and "};
        text = {text, $sformatf("U%0d", k + 1)};
      end
    return text;
  endfunction

  // reference model, stepped on the same edges as the controller

  logic [5:0] expected_u = '0;
  logic expected_ready = 1'b0;
  int edges = 0;
  logic [5:0] sample_meta = '0;
  logic [5:0] sample_sync = '0;
  logic [5:0] previous = '0;
  int run = 0;
  logic accepted = 1'b0;
  int accept_edge = 0;

  task automatic model_reset();
    edges = 0;
    sample_meta = '0;
    sample_sync = '0;
    run = 0;
    accepted = 1'b0;
    expected_u = '0;
    expected_ready = 1'b0;
  endtask

  task automatic model_step();
    logic [5:0] sample;
    edges++;
    sample = sample_sync;
    if (edges > 2) begin
      sample_sync = sample_meta;
      sample_meta = c;
    end
    if (edges <= 2 + N_HOLD) return;

    if (!thermometer(sample)) run = 0;
    else if (run > 0 && sample == previous) run = run < 4 ? run + 1 : 4;
    else run = 1;
    previous = sample;

    if (!accepted) begin
      if (run == 2) begin
        accepted = 1'b1;
        accept_edge = edges;
        expected_u = enables(sample);
      end
    end else begin
      if (run == 4) expected_u = enables(sample);
      if (edges == accept_edge + N_SETTLE) expected_ready = 1'b1;
    end
  endtask

  always @(en or core_ok) if (!(en && core_ok)) model_reset();

  always @(posedge clk)
    if (!(en && core_ok)) model_reset();
    else model_step();

  // outputs against the reference between edges; a mismatch counts once until it clears
  logic mismatch = 1'b0;
  logic invalid_units = 1'b0;

  always @(negedge clk) begin
    if (u !== expected_u || ready !== expected_ready) begin
      if (!mismatch)
        fail($sformatf("u %b READY %b where the reference gives u %b READY %b", u, ready, expected_u,
                       expected_ready));
      mismatch = 1'b1;
    end else begin
      mismatch = 1'b0;
    end
    if (!thermometer(enables(u))) begin
      if (!invalid_units) fail($sformatf("u %b is the enables of no thermometer word", u));
      invalid_units = 1'b1;
    end else begin
      invalid_units = 1'b0;
    end
  end

  realtime last_output_change = 0;
  always @(u or ready) last_output_change = $realtime;

  // stimulus helpers

  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // EN low for a few cycles, with the model placed at TEMP and no fault on the word
  task automatic power_down(input real temp);
    after_edge(300.0);
    en = 1'b0;
    override = 1'b0;
    stuck_mask = '0;
    place_at(temp);
    wait_edges(4);
  endtask

  // edges after a release (between edges) at which a unit is first on and READY rises, 0 for never
  task automatic watch_wake(input int limit, output int units_at, output int ready_at);
    units_at = 0;
    ready_at = 0;
    for (int edge_count = 1; edge_count <= limit; edge_count++) begin
      @(posedge clk);
      #1;
      if (units_at == 0 && u != 0) units_at = edge_count;
      if (ready_at == 0 && ready === 1'b1) ready_at = edge_count;
    end
  endtask

  // a full wake-up on word W: units at UNITS_EDGE, READY at READY_EDGE, counted from the release
  task automatic check_wake(input logic [5:0] w, input int limit);
    int units_at, ready_at;
    watch_wake(limit, units_at, ready_at);
    if (ready_at != READY_EDGE)
      fail($sformatf("READY rose at edge %0d after the release, not at %0d", ready_at, READY_EDGE));
    if (units_at != (enables(w) == 0 ? 0 : UNITS_EDGE))
      fail($sformatf("a unit first on at edge %0d after the release, with enables %b", units_at, enables(w)));
    if (u !== enables(w)) fail($sformatf("u %b after the wake-up, not %b", u, enables(w)));
  endtask

  task automatic start_tracking(input logic [5:0] w);
    power_down(place_temperature(w));
    after_edge(300.0);
    en = 1'b1;
    core_ok = 1'b1;
    check_wake(w, READY_EDGE + 4);
    wait_edges(4);
  endtask

  // outputs low 1 ps after DROP_TIME, and those that were high fell in its own time step
  task automatic check_instant_reset(input realtime drop_time, input logic were_high, input string what);
    #0.001;
    if (ready !== 1'b0 || u !== 6'b0)
      fail($sformatf("u %b READY %b 1 ps after %s", u, ready, what));
    else if (were_high && last_output_change != drop_time)
      fail($sformatf("outputs fell at %0.3f us, not at %s", last_output_change / 1000.0, what));
  endtask

  // cases

  task automatic ready_time_case(input logic by_en, input real offset);
    string pin = "core_ok";
    if (by_en) pin = "EN";
    open_case($sformatf("ready time, %s rising %0.0f ns after an edge", pin, offset));
    power_down(-40.0);
    core_ok = 1'b0;
    if (by_en) begin
      after_edge(100.0);
      core_ok = 1'b1;
    end else begin
      en = 1'b1;
    end
    after_edge(offset);
    if (by_en) en = 1'b1;
    else core_ok = 1'b1;
    check_wake(COLD, READY_EDGE + 4);
    cases++;
    report($sformatf("%s: units at edge %0d and READY at edge %0d", current_case, UNITS_EDGE, READY_EDGE),
           wrong);
  endtask

  task automatic ramp_case(input real from, input real to);
    logic [5:0] seen[0:15];
    int seen_count = 0;
    int steps;
    real direction, ramp, bound;
    logic [5:0] w;
    logic ready_dropped = 1'b0;

    open_case($sformatf("ramp %0.0f to %0.0f C", from, to));
    start_tracking(from < 0 ? COLD : HOT);
    for (int k = 0; k < 6; k++) toggles[k] = 0;
    seen[0] = u;
    seen_count = 1;
    direction = to > from ? 1.0 : -1.0;
    steps = $rtoi((to - from) * direction / RAMP_STEP_K);

    after_edge(50.0);
    for (int step = 1; step <= steps + 20 * 10; step++) begin
      ramp = step <= steps ? from + direction * RAMP_STEP_K * step : to;
      set_temperature(ramp + RIPPLE_K * $sin(2.0 * 3.14159265358979 * $realtime / RIPPLE_NS));
      #(RAMP_STEP_NS);
      // here 50 ns after an edge, once every ten steps
      if (step % 10 == 0) begin
        if (ready !== 1'b1) ready_dropped = 1'b1;
        if (u !== seen[seen_count-1]) begin
          if (seen_count < 16) seen[seen_count] = u;
          seen_count++;
        end
      end
    end

    if (ready_dropped) fail("READY fell during the ramp");
    for (int k = 0; k < 6; k++) begin
      bound = threshold(k) + direction * hysteresis(k) / 2;
      if (toggles[k] != 1)
        fail($sformatf("C%0d switched %0d times, not once", k + 1, toggles[k]));
      else if ((toggle_temperature[k] - bound) * direction < 0.0 ||
               (toggle_temperature[k] - bound) * direction > 0.1)
        fail($sformatf("C%0d switched at %0.3f C, not at %0.2f C", k + 1, toggle_temperature[k], bound));
    end
    if (seen_count != 7) begin
      fail($sformatf("u took %0d values, not the 7 thermometer words", seen_count));
    end else begin
      for (int n = 0; n < 7; n++) begin
        w = direction > 0 ? 6'b111111 << n : 6'b111111 << (6 - n);
        if (seen[n] != enables(w))
          fail($sformatf("u value %0d is %b, not %b", n + 1, seen[n], enables(w)));
      end
    end
    cases++;
    report($sformatf({"%s, 0.1 K/us with %0.1f K of ripple: each comparator switched once at its band's ",
                      "edge, u took the seven thermometer words in order, READY held"}, current_case, RIPPLE_K),
           wrong);
  endtask

  // FORCED on the word for CYCLES samples while tracking; u and READY must keep their values, or,
  // with TAKEN, u must take the forced word's enables and then return
  task automatic force_case(input logic [5:0] forced, input int cycles, input logic taken);
    logic [5:0] kept;
    logic changed = 1'b0;
    logic ready_fell = 1'b0;
    logic wrong_units = 1'b0;
    kept = u;
    after_edge(300.0);
    override_word = forced;
    override = 1'b1;
    wait_edges(cycles);
    #300 override = 1'b0;
    for (int n = 0; n < 14; n++) begin
      @(posedge clk);
      #1;
      if (ready !== 1'b1 && !ready_fell) begin
        fail($sformatf("READY fell after %b for %0d cycles", forced, cycles));
        ready_fell = 1'b1;
      end
      if (u !== kept) begin
        changed = 1'b1;
        if ((!taken || u !== enables(forced)) && !wrong_units) begin
          fail($sformatf("u %b after %b for %0d cycles, not %b", u, forced, cycles, kept));
          wrong_units = 1'b1;
        end
      end
    end
    if (taken && !changed) fail($sformatf("u kept %b after %b for %0d cycles", kept, forced, cycles));
    // the home word takes the units back on its fourth sample
    wait_edges(6);
    if (u !== kept) fail($sformatf("u %b six edges after the home word returned", u));
    cases++;
  endtask

  task automatic bubble_cases(input logic [5:0] home);
    int durations[0:5] = '{1, 2, 3, 4, 5, 20};
    logic [5:0] bubble;
    open_case($sformatf("bubbles at %s", place_name(home)));
    start_tracking(home);
    for (int k = 0; k < 6; k++) begin
      bubble = home ^ (6'b1 << k);
      if (thermometer(bubble)) continue;
      wrong = failures;
      for (int n = 0; n < 6; n++) force_case(bubble, durations[n], 1'b0);
      report($sformatf("bubble %b at %s held 1, 2, 3, 4, 5 and 20 cycles: u and READY kept", bubble,
                       place_name(home)), wrong);
    end
  endtask

  task automatic wide_bubble_cases();
    int durations[0:5] = '{1, 2, 3, 4, 5, 20};
    logic [5:0] bubbles[0:3] = '{6'b000111, 6'b010101, 6'b101010, 6'b110111};
    open_case("wide bubbles at 27 C");
    start_tracking(ROOM);
    for (int b = 0; b < 4; b++) begin
      wrong = failures;
      for (int n = 0; n < 6; n++) force_case(bubbles[b], durations[n], 1'b0);
      report($sformatf("bubble %b at 27 C held 1, 2, 3, 4, 5 and 20 cycles: u and READY kept", bubbles[b]),
             wrong);
    end
  endtask

  // single-bit pulses of one cycle, and valid neighbour words of one to four cycles
  task automatic glitch_cases(input logic [5:0] home);
    logic [5:0] flipped;
    open_case($sformatf("glitches at %s", place_name(home)));
    start_tracking(home);
    wrong = failures;
    for (int k = 0; k < 6; k++) force_case(home ^ (6'b1 << k), 1, 1'b0);
    report($sformatf("one-cycle pulse on each of C1..C6 at %s: u and READY kept", place_name(home)), wrong);
    for (int k = 0; k < 6; k++) begin
      flipped = home ^ (6'b1 << k);
      if (!thermometer(flipped)) continue;
      wrong = failures;
      for (int n = 1; n <= 3; n++) force_case(flipped, n, 1'b0);
      force_case(flipped, 4, 1'b1);
      report($sformatf("valid word %b at %s held 1, 2 and 3 cycles: u kept; held 4 cycles: u %b and back",
                       flipped, place_name(home), enables(flipped)), wrong);
    end
  endtask

  task automatic acquire_bubble_cases();
    int units_at, ready_at;
    logic seen_high = 1'b0;

    open_case("bubble at wake-up, then the 27 C word");
    power_down(27.0);
    override_word = 6'b111010;
    override = 1'b1;
    after_edge(300.0);
    en = 1'b1;
    // the word turns valid after edge 30, so it is sampled at edges 33 and 34
    wait_edges(30);
    #300 override = 1'b0;
    watch_wake(3 + N_SETTLE + 4, units_at, ready_at);
    if (ready_at != 4 + N_SETTLE)
      fail($sformatf("READY rose %0d edges after the word turned valid, not %0d", ready_at, 4 + N_SETTLE));
    cases++;
    report($sformatf("%s: READY %0d edges after the word turned valid", current_case, 4 + N_SETTLE), wrong);

    open_case("valid and bubble words alternating at wake-up");
    power_down(-40.0);
    after_edge(300.0);
    en = 1'b1;
    for (int n = 0; n < STUCK_WINDOW; n++) begin
      override_word = n % 2 ? 6'b111101 : COLD;
      override = 1'b1;
      after_edge(300.0);
      if ((ready !== 1'b0 || u !== 6'b0) && !seen_high) begin
        fail($sformatf("u %b READY %b with no two equal valid samples", u, ready));
        seen_high = 1'b1;
      end
    end
    override = 1'b0;
    cases++;
    report($sformatf("%s: READY low and units off for %0d cycles", current_case, STUCK_WINDOW), wrong);
  endtask

  task automatic stuck_case(input logic [5:0] w, input int k, input logic value);
    logic [5:0] stuck;
    logic [5:0] missing, extra;
    string effect;
    logic seen_high = 1'b0;

    stuck = value ? w | (6'b1 << k) : w & ~(6'b1 << k);
    open_case($sformatf("stuck C%0d=%0d at %s", k + 1, value, place_name(w)));
    power_down(place_temperature(w));
    stuck_mask = 6'b1 << k;
    stuck_value = {6{value}};
    after_edge(300.0);
    en = 1'b1;

    if (thermometer(stuck)) begin
      check_wake(stuck, READY_EDGE + 10);
      missing = enables(w) & ~enables(stuck);
      extra = enables(stuck) & ~enables(w);
      if (stuck == w) effect = "the true word, READY with the right units";
      else if (missing != 0) effect = {"valid, READY with ", unit_list(missing), " missing"};
      else effect = {"valid, READY with ", unit_list(extra), " on in error"};
    end else begin
      for (int n = 0; n < STUCK_WINDOW; n++) begin
        @(posedge clk);
        #1;
        if ((ready !== 1'b0 || u !== 6'b0) && !seen_high) begin
          fail($sformatf("u %b READY %b on a word that is not a thermometer code", u, ready));
          seen_high = 1'b1;
        end
      end
      effect = $sformatf("not a thermometer code, READY low and units off for %0d cycles", STUCK_WINDOW);
    end
    stuck_mask = '0;
    cases++;
    report($sformatf("%s: word %b, %s", current_case, stuck, effect), wrong);
  endtask

  task automatic core_ok_case(input logic [5:0] w, input real low_ns);
    realtime drop_time;
    open_case($sformatf("core_ok low for %0.0f ns with READY high at %s", low_ns, place_name(w)));
    start_tracking(w);
    after_edge(300.0);
    drop_time = $realtime;
    core_ok = 1'b0;
    check_instant_reset(drop_time, 1'b1, "core_ok's fall");
    #(low_ns - 0.001) core_ok = 1'b1;
    check_wake(w, READY_EDGE + 4);
    cases++;
    report($sformatf("%s: READY and u fell in the same time step, and the next wake-up was a full one",
                     current_case), wrong);
  endtask

  task automatic en_case(input int state_edge, input logic [1:0] state, input string name,
                         input real low_ns);
    realtime drop_time;
    logic were_high;
    open_case($sformatf("EN low for %0.0f ns in %s", low_ns, name));
    power_down(-40.0);
    core_ok = 1'b1;
    after_edge(300.0);
    en = 1'b1;
    wait_edges(state_edge);
    #200;
    if (dut.state !== state) fail($sformatf("controller not in %s before EN fell", name));
    were_high = ready || u != 0;
    drop_time = $realtime;
    en = 1'b0;
    check_instant_reset(drop_time, were_high, "EN's fall");
    #(low_ns - 0.001) en = 1'b1;
    check_wake(COLD, READY_EDGE + 4);
    cases++;
    report($sformatf("%s: outputs low at once, and the next wake-up was a full one", current_case), wrong);
  endtask

  logic [5:0] places[0:2] = '{COLD, ROOM, HOT};
  real offsets[0:3] = '{10.0, 300.0, 700.0, 990.0};
  real widths[0:2] = '{1.0, 400.0, 2500.0};

  initial begin
    place_at(27.0);
    wait_edges(2);

    for (int n = 0; n < 4; n++) ready_time_case(1'b1, offsets[n]);
    for (int n = 0; n < 4; n++) ready_time_case(1'b0, offsets[n]);

    ramp_case(-40.0, 125.0);
    ramp_case(125.0, -40.0);

    for (int p = 0; p < 3; p++) bubble_cases(places[p]);
    wide_bubble_cases();
    for (int p = 0; p < 3; p++) glitch_cases(places[p]);
    acquire_bubble_cases();

    for (int p = 0; p < 3; p++)
      for (int k = 0; k < 6; k++) begin
        stuck_case(places[p], k, 1'b0);
        stuck_case(places[p], k, 1'b1);
      end

    for (int p = 0; p < 3; p++) core_ok_case(places[p], 10000.0);
    core_ok_case(COLD, 150.0);

    for (int n = 0; n < 3; n++) begin
      en_case(10, 2'd0, "HOLD", widths[n]);
      en_case(2 + N_HOLD + 1, 2'd1, "ACQUIRE", widths[n]);
      en_case(UNITS_EDGE + 6, 2'd2, "SETTLE", widths[n]);
      en_case(READY_EDGE + 10, 2'd3, "TRACK", widths[n]);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // counted in simulated time, far beyond the cases' own length
  initial begin
    #100_000_000;
    $fatal(1, "time-out in %s", current_case);
  end

endmodule
