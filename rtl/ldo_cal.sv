`timescale 1ns / 1ps

module ldo_cal #(
    parameter int SETTLE_CYCLES = 8,
    parameter int SLOT_CYCLES = 4,
    // low-power mode: the amplifier is on for the first LP_WINDOW_CYCLES of every
    // LP_PERIOD_CYCLES of clk
    parameter int LP_PERIOD_CYCLES = 16,
    parameter int LP_WINDOW_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       vin_ok,
    input  logic       test_en,
    input  logic [4:0] test_code,
    input  logic       lp_en,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       done,
    output logic       hold,
    output logic       ea_sleep
);

  localparam int LP_COUNT_BITS = $clog2(LP_PERIOD_CYCLES);

  if (LP_WINDOW_CYCLES < 1 || LP_WINDOW_CYCLES >= LP_PERIOD_CYCLES)
    $error("ldo_cal: LP_WINDOW_CYCLES must lie between 1 and LP_PERIOD_CYCLES - 1");

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    FINISH,
    HOLD
  } state_t;

  logic [1:0]               reset_sync;
  logic                     reset_n;
  logic [1:0]               vin_ok_sync;
  logic                     regulating;
  logic                     gated_clk;
  logic [1:0]               test_sync;
  logic                     testing;
  logic [1:0]               lp_sync;
  logic                     lp_mode;
  logic [LP_COUNT_BITS-1:0] lp_count;
  logic [LP_COUNT_BITS-1:0] lp_count_next;
  logic                     lp_sleep;
  logic                     lp_busy;
  logic [4:0]               code;
  logic                     strobe;
  state_t                   state;
  logic [2:0]               count;
  logic [2:0]               bit_index;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // the kit's integrated clock gate, so the flow times the gated clock; the clock
  // stops once done is set, and the code and done hold until the next reset
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(!done || lp_busy),
      .GCLK(gated_clk)
  );

  // dropout flag synchroniser
  // reset by rst_n rather than reset_n, so that it fills on the same edges as
  // the reset synchroniser and adds no cycle when VIN is already in range
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) vin_ok_sync <= 2'b00;
    else vin_ok_sync <= {vin_ok_sync[0], vin_ok};
  end

  assign regulating = vin_ok_sync[1];

  // override synchroniser, reset like the dropout flag's
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test_en};
  end

  assign testing = test_sync[1];

  // search
  // cmp_clk rises on the third edge of a slot and falls on the fourth, where cmp is
  // read; the comparator's set-reset latch holds the decision after cmp_clk falls
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd4;
      code      <= 5'b10000;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if ((!regulating || testing) && state != HOLD) begin
      // back to the reset code while the loop is in dropout or the tester holds the ladder
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd4;
      code      <= 5'b10000;
      strobe    <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 3'd1;
          if (count == 3'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            state <= SEARCH;
          end
        end

        SEARCH: begin
          count   <= count + 3'd1;
          strobe  <= (count == 3'(SLOT_CYCLES - 2));
          if (count == 3'(SLOT_CYCLES - 1)) begin
            count <= '0;
            if (cmp) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= FINISH;
            end else begin
              bit_index <= bit_index - 3'd1;
              code[bit_index-3'd1] <= 1'b1;
            end
          end
        end

        FINISH: begin
          done  <= 1'b1;
          state <= HOLD;
        end

        HOLD: ;
      endcase
    end
  end

  // low-power mode, after done only
  // lp_en opens the clock gate without a synchroniser, so the first edge through
  // it can be cut short. Every flip-flop other than the first stages of the
  // synchronisers then holds its own value: the gate stays open until lp_sync and
  // the counter are back at zero.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) lp_sync <= 2'b00;
    else lp_sync <= {lp_sync[0], lp_en && done};
  end

  assign lp_mode = lp_sync[1];
  assign lp_busy = lp_en || lp_sync != 2'b00 || lp_count != '0 || lp_sleep;

  // period count, the window first
  assign lp_count_next = !lp_mode || lp_count == LP_COUNT_BITS'(LP_PERIOD_CYCLES - 1) ? '0 : lp_count + 1'b1;

  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) lp_count <= '0;
    else lp_count <= lp_count_next;
  end

  // sleep between windows, from a flip-flop
  // ea_sleep drives a level shifter in the amplifier, so it must not glitch as a
  // decode of the counter would. The flip-flop takes the next state of the mode
  // and the counter, which keeps the window on the same edges, and lp_en gates
  // its output so that the amplifier still wakes at once when lp_en falls.
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) lp_sleep <= 1'b0;
    else lp_sleep <= lp_sync[0] && lp_count_next >= LP_COUNT_BITS'(LP_WINDOW_CYCLES);
  end

  assign ea_sleep = lp_en && lp_sleep;

  // tester override: the ladder takes test_code at once, and the half-LSB segment is
  // in and the bleed off as after done
  assign trim = test_en ? test_code : code;
  assign hold = done || test_en;

  // cmp_clk comes straight from its flip-flop, and the synchronised override stops
  // the pulses. Gating it with test_en would cut a pulse short, and a cut last pulse
  // can leave done to rise two edges later on a half-made decision.
  assign cmp_clk = strobe;

endmodule
