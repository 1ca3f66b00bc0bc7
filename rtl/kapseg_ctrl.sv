// Wake-up sequencer of the reference, which keeps the correction units off until the core is up
// and then raises READY. Reset is asserted at once while en or core_ok is low and is released
// through two flops, and every unit stays off for N_HOLD cycles after the release. The synchronised
// comparator word is then accepted when it is a thermometer code on two samples in a row, and READY
// rises N_SETTLE cycles after the units are set. With READY high a new word replaces the accepted
// one only after four equal samples.

// The timescale sets the tick of ngspice's Icarus bridge, and Icarus defaults to 1 s.
`timescale 1ns / 1ps

module kapseg_ctrl #(
    parameter int N_HOLD = 20,
    parameter int N_SETTLE = 12
) (
    input  logic       clk,
    input  logic       en,
    input  logic       core_ok,
    input  logic [5:0] c,
    output logic [5:0] u,
    output logic       ready
);

  localparam int MATCH_ACQUIRE = 2;
  localparam int MATCH_TRACK = 4;
  localparam int TIMER_BITS = $clog2((N_HOLD > N_SETTLE ? N_HOLD : N_SETTLE) + 1);

  typedef enum logic [1:0] {
    HOLD,
    ACQUIRE,
    SETTLE,
    TRACK
  } state_t;

  logic                  reset_request_n;
  logic [1:0]            reset_sync;
  logic                  run;
  logic [5:0]            c_meta;
  logic [5:0]            c_sync;
  logic                  thermometer;
  logic [5:0]            candidate;
  logic [2:0]            run_length;
  logic [2:0]            run_length_next;
  state_t                state;
  logic [TIMER_BITS-1:0] timer;

  // cold units follow C1..C3, hot units follow not C4..C6
  function automatic logic [5:0] enables(input logic [5:0] word);
    return {~word[5:3], word[2:0]};
  endfunction

  // reset synchroniser
  // A procedure, not a continuous assignment: always_comb runs once at time zero after every always
  // procedure has started, so the flops see the fall of a reset that is low from the start. An assign
  // can settle first, and Icarus then left every output X until the first clock edge.
  always_comb reset_request_n = en & core_ok;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // comparator word synchroniser
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      c_meta <= '0;
      c_sync <= '0;
    end else begin
      c_meta <= c;
      c_sync <= c_meta;
    end

  // run length of equal valid samples, saturating at MATCH_TRACK
  assign thermometer = (c_sync[4:0] & ~c_sync[5:1]) == 5'b0;

  always_comb
    if (!thermometer) run_length_next = 3'd0;
    else if (c_sync != candidate) run_length_next = 3'd1;
    else if (run_length == 3'(MATCH_TRACK)) run_length_next = run_length;
    else run_length_next = run_length + 3'd1;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      state     <= HOLD;
      timer     <= '0;
      candidate <= '0;
      run_length <= '0;
      u         <= '0;
      ready     <= 1'b0;
    end else begin
      case (state)
        HOLD:
          if (timer == TIMER_BITS'(N_HOLD - 1)) begin
            state <= ACQUIRE;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        ACQUIRE: begin
          candidate <= c_sync;
          run_length <= run_length_next;
          if (run_length_next == 3'(MATCH_ACQUIRE)) begin
            u     <= enables(c_sync);
            state <= SETTLE;
          end
        end

        SETTLE, TRACK: begin
          candidate <= c_sync;
          run_length <= run_length_next;
          if (run_length_next == 3'(MATCH_TRACK)) u <= enables(c_sync);
          if (state == SETTLE) begin
            if (timer == TIMER_BITS'(N_SETTLE - 1)) begin
              state <= TRACK;
              ready <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end
          end
        end

        default: state <= HOLD;
      endcase
    end

endmodule
