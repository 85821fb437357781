`timescale 1ns / 1ps

module ldo_cal_tb;

  localparam real HALF_PERIOD = 1.0e9 / 32768.0 / 2.0;
  localparam int FIRST_CMP_CLK_CYCLE = 13;
  localparam int SLOT_CYCLES = 4;
  localparam int DONE_CYCLES = 31;
  localparam int DONE_TIMEOUT = 64;
  localparam int HOLD_CYCLES = 8;
  localparam int FLAG_SYNC_CYCLES = 2;
  localparam int LONG_HOLD_CYCLES = 2048;
  localparam int BENCH_CYCLES = 40000;

  // vboot this far either side of a threshold, at fb
  localparam real MARGIN = 0.25e-3;

  // comparator offsets, fb - vboot at which cmp trips
  localparam int OFFSETS = 4;
  real offsets[OFFSETS] = '{-10.0e-3, -3.4e-3, 3.0e-3, 10.0e-3};

  // rising clock edges after rst_n at which a search is restarted
  localparam int RESTARTS = 16;
  int restart_cycles[RESTARTS] = '{1, 2, 3, 6, 10, 11, 12, 13, 14, 17, 22, 27, 29, 30, 31, 40};

  // clock edges after rst_n for which vin_ok stays low at the release
  localparam int LATE_FLAGS = 5;
  int late_flag_cycles[LATE_FLAGS] = '{1, 2, 3, 8, 40};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       vin_ok = 1'b1;
  logic       cmp;
  logic [4:0] trim;
  logic       cmp_clk;
  logic       done;
  real        vboot = 0.6;
  real        iload = 0.0;
  real        vout;
  real        fb;
  real        iq;

  ldo_cal dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim),
      .cmp_clk(cmp_clk),
      .done   (done),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  ldo_model model (
      .trim   (trim),
      .done   (done),
      .cmp_clk(cmp_clk),
      .vboot  (vboot),
      .iload  (iload),
      .cmp    (cmp),
      .vout   (vout),
      .fb     (fb),
      .iq     (iq)
  );

  always #(HALF_PERIOD) clk = ~clk;

  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Icarus 13 can give 1 for $isunknown of a concatenation of known bits, so a
  // reduction is used instead
  function automatic bit unknown(input logic [6:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // clock edges
  int clk_rises = 0;
  int cycles_since_start = 0;
  realtime clk_rise_time = 0.0;
  realtime clk_fall_time = 0.0;

  always @(posedge clk) begin
    clk_rises++;
    clk_rise_time = $realtime;
    if (rst_n === 1'b1) cycles_since_start++;
  end

  always @(negedge clk) clk_fall_time = $realtime;

  always @(posedge rst_n) cycles_since_start = 0;

  // a search also starts when vin_ok rises after the release
  always @(posedge vin_ok) if (rst_n === 1'b1) cycles_since_start = 0;

  // done timing
  always @(posedge done) begin
    if (checking && (cycles_since_start != DONE_CYCLES || $realtime != clk_rise_time))
      fail($sformatf("done rose %0d clock cycles after the start, not %0d", cycles_since_start,
                     DONE_CYCLES));
  end

  // comparator clock
  int cmp_clk_pulses = 0;
  int cmp_clk_rise_index = 0;
  bit cmp_clk_reset = 1'b0;

  always @(posedge rst_n) cmp_clk_pulses = 0;

  always @(posedge vin_ok) if (rst_n === 1'b1) cmp_clk_pulses = 0;

  always @(negedge rst_n) cmp_clk_reset = 1'b1;

  always @(posedge cmp_clk) begin
    cmp_clk_pulses++;
    cmp_clk_rise_index = clk_rises;
    cmp_clk_reset = 1'b0;
    if (checking && done === 1'b1) fail("cmp_clk rose after done");
    else if (checking &&
             cycles_since_start != FIRST_CMP_CLK_CYCLE + SLOT_CYCLES * (cmp_clk_pulses - 1))
      fail($sformatf("cmp_clk pulse %0d rose %0d clock cycles after the start, not %0d",
                     cmp_clk_pulses, cycles_since_start,
                     FIRST_CMP_CLK_CYCLE + SLOT_CYCLES * (cmp_clk_pulses - 1)));
  end

  always @(negedge cmp_clk)
    if (checking && !cmp_clk_reset && clk_rises != cmp_clk_rise_index + 1)
      fail($sformatf("cmp_clk high for %0d clock cycles, not 1", clk_rises - cmp_clk_rise_index));

  // gated clock
  // each pulse is checked 1 ns after it ends, so that the records of clk's own
  // edges are settled whatever the order of events within a time step
  realtime gated_rise_time = 0.0;
  realtime gated_fall_time = 0.0;

  always @(posedge dut.gated_clk) begin
    gated_rise_time = $realtime;
    if (checking && done === 1'b1) fail("gated clock edge after done");
  end

  always @(negedge dut.gated_clk) begin
    gated_fall_time = $realtime;
    #1;
    if (checking && (gated_rise_time != clk_rise_time || gated_fall_time != clk_fall_time ||
                     clk_fall_time < clk_rise_time))
      fail($sformatf("gated clock pulse from %0.3f to %0.3f us is not a whole high phase of clk",
                     gated_rise_time / 1000.0, gated_fall_time / 1000.0));
  end

  always @(dut.gated_clk)
    if (checking && unknown(7'(dut.gated_clk))) fail("gated clock unknown");

  // outputs known while running
  always @(posedge clk) begin
    #1;
    if (checking && unknown({trim, cmp_clk, done}))
      fail($sformatf("unknown output: trim %b, cmp_clk %b, done %b", trim, cmp_clk, done));
  end

  // expected code, from the model's own table and offset
  function automatic int reference_code(input real target);
    int code = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      int trial = code | (1 << bit_index);
      if (!(model.fb_search[trial] - target > model.offset)) code = trial;
    end
    return code;
  endfunction

  function automatic real threshold(input int code);
    return model.fb_search[code] - model.offset;
  endfunction

  // reset
  task automatic wait_phase(input bit high_phase);
    if (high_phase) @(posedge clk);
    else @(negedge clk);
    #(HALF_PERIOD / 2.0);
  endtask

  task automatic check_reset_outputs(input string label);
    if (trim !== 5'b10000 || done !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf("%s: trim %b, done %b, cmp_clk %b, not the reset code 10000, 0, 0", label,
                     trim, done, cmp_clk));
  endtask

  task automatic enter_reset(input bit high_phase, input int cycles, input string label);
    wait_phase(high_phase);
    rst_n = 1'b0;
    #1;
    check_reset_outputs(label);
    repeat (cycles) begin
      @(posedge clk);
      #1;
      check_reset_outputs(label);
    end
  endtask

  task automatic leave_reset(input bit high_phase);
    wait_phase(high_phase);
    rst_n = 1'b1;
  endtask

  // search to done, then hold
  task automatic finish_search(input real target, input int hold_cycles, input string label);
    int expected;
    logic [4:0] code;

    expected = reference_code(target);
    for (int cycle = 0; cycle < DONE_TIMEOUT && done !== 1'b1; cycle++) begin
      @(posedge clk);
      #1;
    end
    if (done !== 1'b1) begin
      fail($sformatf("%s: done still low %0d cycles after rst_n", label, DONE_TIMEOUT));
      return;
    end

    code = trim;
    if (code !== 5'(expected))
      fail($sformatf("%s: code %b, expected %b (vboot %.5f V, offset %.2f mV)", label, code,
                     5'(expected), target, model.offset * 1e3));
    if (cmp_clk_pulses != 5)
      fail($sformatf("%s: %0d cmp_clk pulses before done, not 5", label, cmp_clk_pulses));
    check_hold(code, hold_cycles, label);
  endtask

  task automatic check_hold(input logic [4:0] code, input int hold_cycles, input string label);
    repeat (hold_cycles) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || trim !== code || cmp_clk !== 1'b0 || dut.gated_clk !== 1'b0)
        fail($sformatf("%s: after done trim %b, done %b, cmp_clk %b, gated clock %b", label, trim,
                       done, cmp_clk, dut.gated_clk));
    end
  endtask

  task automatic search(input real target, input bit high_phase, input int hold_cycles,
                        input string label);
    enter_reset(!high_phase, 2, label);
    vboot = target;
    leave_reset(high_phase);
    finish_search(target, hold_cycles, label);
  endtask

  // rst_n asserted part way through a search, then a full search
  task automatic restart(input int cycles, input bit high_phase, input real first,
                         input real second);
    string label;

    label = $sformatf("restart after %0d cycles, %s phase", cycles, high_phase ? "high" : "low");
    enter_reset(1'b0, 2, label);
    vboot = first;
    leave_reset(1'b0);
    repeat (high_phase ? cycles - 1 : cycles) @(posedge clk);
    enter_reset(high_phase, 2, label);
    vboot = second;
    leave_reset(!high_phase);
    finish_search(second, HOLD_CYCLES, label);
  endtask

  // a reset pulse between two clock edges
  task automatic short_reset(input real target);
    string label;

    label = "short reset pulse after done";
    wait_phase(1'b0);
    rst_n = 1'b0;
    #1;
    check_reset_outputs(label);
    vboot = target;
    #1000;
    rst_n = 1'b1;
    finish_search(target, HOLD_CYCLES, label);
  endtask

  // vin_ok low for some clock edges, with the reset code required from the edge
  // after the synchroniser's
  task automatic hold_flag_low(input int cycles, input int checked_from, input string label);
    vin_ok = 1'b0;
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(posedge clk);
      #1;
      if (cycle >= checked_from) check_reset_outputs(label);
    end
  endtask

  // vin_ok low at the release of rst_n, then a full search once it rises
  task automatic late_flag(input int cycles, input bit high_phase, input real target);
    string label;

    label = $sformatf("vin_ok low for %0d cycles after rst_n, %s phase", cycles,
                      high_phase ? "high" : "low");
    enter_reset(!high_phase, 2, label);
    vboot = target;
    vin_ok = 1'b0;
    leave_reset(high_phase);
    hold_flag_low(cycles, 1, label);
    wait_phase(!high_phase);
    vin_ok = 1'b1;
    finish_search(target, HOLD_CYCLES, label);
  endtask

  // vin_ok lost part way through a search; the search must start again from
  // the reset code and settle on the code of the new vboot
  task automatic lost_flag(input int cycles, input bit high_phase, input int outage,
                           input real first, input real second);
    string label;

    label = $sformatf("vin_ok lost after %0d cycles for %0d, %s phase", cycles, outage,
                      high_phase ? "high" : "low");
    enter_reset(1'b0, 2, label);
    vboot = first;
    leave_reset(1'b0);
    repeat (high_phase ? cycles - 1 : cycles) @(posedge clk);
    wait_phase(high_phase);
    vboot = second;
    hold_flag_low(outage, FLAG_SYNC_CYCLES + 1, label);
    wait_phase(!high_phase);
    vin_ok = 1'b1;
    finish_search(second, HOLD_CYCLES, label);
  endtask

  // vin_ok lost after done, with vboot moved, must change nothing
  task automatic flag_after_done(input bit high_phase, input real first, input real second);
    string label;
    logic [4:0] code;

    label = $sformatf("vin_ok lost after done, %s phase", high_phase ? "high" : "low");
    search(first, high_phase, HOLD_CYCLES, label);
    code = trim;
    wait_phase(high_phase);
    vin_ok = 1'b0;
    vboot = second;
    check_hold(code, 3 * SLOT_CYCLES, label);
    wait_phase(!high_phase);
    vin_ok = 1'b1;
    check_hold(code, DONE_TIMEOUT, label);
  endtask

  initial begin
    repeat (BENCH_CYCLES) @(posedge clk);
    $fatal(1, "ldo_cal_tb: bench still running after %0d clock cycles", BENCH_CYCLES);
  end

  int searches = 0;

  initial begin
    #1;
    iload = model.iload_fit;
    repeat (2) @(posedge clk);
    checking = 1'b1;

    // the targets below assume a table that rises by more than both margins per code
    for (int code = 1; code < 32; code++)
      if (model.fb_search[code] - model.fb_search[code-1] <= 2.0 * MARGIN)
        fail($sformatf("model table does not rise by %.2f mV from code %0d to %0d",
                       2.0e3 * MARGIN, code - 1, code));

    // every code, both sides of its threshold, each offset
    for (int index = 0; index < OFFSETS; index++) begin
      model.offset = offsets[index];
      for (int code = 0; code < 32; code++) begin
        int expected_above, expected_below;

        expected_above = code;
        expected_below = code > 0 ? code - 1 : 0;
        if (reference_code(threshold(code) + MARGIN) != expected_above ||
            reference_code(threshold(code) - MARGIN) != expected_below)
          fail($sformatf("model table gives no threshold at code %0d", code));

        search(threshold(code) + MARGIN, searches % 2, searches == 0 ? LONG_HOLD_CYCLES : HOLD_CYCLES,
               $sformatf("code %0d, vboot above, offset %.1f mV", code, offsets[index] * 1e3));
        searches++;
        search(threshold(code) - MARGIN, searches % 2, HOLD_CYCLES,
               $sformatf("code %0d, vboot below, offset %.1f mV", code, offsets[index] * 1e3));
        searches++;
      end
    end

    // restarts, from the settling phase to after done
    model.offset = 0.0;
    for (int phase = 0; phase < 2; phase++)
      for (int index = 0; index < RESTARTS; index++) begin
        restart(restart_cycles[index], phase, threshold(3 + index) + MARGIN,
                threshold(28 - index) - MARGIN);
        searches++;
      end
    short_reset(threshold(12) + MARGIN);
    searches++;

    // the dropout flag at the release, in the settling phase and in every
    // slot of every bit, and after done
    for (int phase = 0; phase < 2; phase++) begin
      for (int index = 0; index < LATE_FLAGS; index++) begin
        late_flag(late_flag_cycles[index], phase, threshold(7 + 3 * index) - MARGIN);
        searches++;
      end
      for (int cycles = 1; cycles <= DONE_CYCLES - FLAG_SYNC_CYCLES - 1; cycles++) begin
        lost_flag(cycles, phase, FLAG_SYNC_CYCLES + 1 + cycles % 5, threshold(cycles) + MARGIN,
                  threshold(31 - cycles) - MARGIN);
        searches++;
      end
      flag_after_done(phase, threshold(9) + MARGIN, threshold(24) - MARGIN);
      searches++;
    end

    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
