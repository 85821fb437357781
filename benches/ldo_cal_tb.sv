`timescale 1ns / 1ps

module ldo_cal_tb;

  localparam real HALF_PERIOD = 1.0e9 / 32768.0 / 2.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam int FIRST_CMP_CLK_CYCLE = 13;
  localparam int SLOT_CYCLES = 4;
  localparam int DONE_CYCLES = 31;
  localparam int DONE_TIMEOUT = 64;
  localparam int HOLD_CYCLES = 8;
  localparam int SYNC_CYCLES = 2;
  localparam int LONG_HOLD_CYCLES = 2048;
  localparam int BENCH_CYCLES = 60000;

  // periods of the low-power mode checked edge by edge in the steady case
  localparam int STEADY_PERIODS = 4;

  // rising clock edges after lp_en falls that may still pass the clock gate
  localparam int LP_EXIT_EDGES = SYNC_CYCLES + 1;

  // test_en rising within this many clock edges of the start holds the search
  localparam int LAST_HELD_CYCLE = DONE_CYCLES - SYNC_CYCLES - 1;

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

  // times after a rising clock edge at which the override and the low-power mode
  // are switched, in both phases and near each edge
  localparam int EDGE_OFFSETS = 6;
  real edge_offsets[EDGE_OFFSETS] = '{5.0, PERIOD / 4.0, HALF_PERIOD - 5.0, HALF_PERIOD + 5.0,
                                      3.0 * PERIOD / 4.0, PERIOD - 5.0};

  // clock edges after rst_n at which test_en rises during a search
  localparam int OVERRIDE_STARTS = 22;
  int override_start_cycles[OVERRIDE_STARTS] = '{
      1, 2, 3, 5, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 19, 22, 25, 26, 27, 28, 29, 30};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       vin_ok = 1'b1;
  logic       test_en = 1'b0;
  logic [4:0] test_code = 5'b00000;
  logic       lp_en = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       cmp_clk;
  logic       done;
  logic       hold;
  logic       ea_sleep;
  real        vboot = 0.6;
  real        iload = 0.0;
  real        vout;
  real        fb;
  real        iq;

  ldo_cal dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .trim     (trim),
      .cmp_clk  (cmp_clk),
      .done     (done),
      .test_en  (test_en),
      .test_code(test_code),
      .lp_en    (lp_en),
      .hold     (hold),
      .ea_sleep (ea_sleep)
  );

  ldo_model model (
      .trim   (trim),
      .done   (hold),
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
  function automatic bit unknown(input logic [8:0] bits);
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

  // override bookkeeping
  // a rise of test_en that a clock edge samples in time holds the search, which
  // then starts again when test_en falls. Until the synchroniser has passed the
  // rise on, the old search can still clock the comparator.
  int  test_rise_index = 0;
  int  old_search_edges = 0;
  bit  search_held = 1'b0;
  bit  search_restarted = 1'b0;
  int  override_cases = 0;
  realtime rst_change_time = -1.0;

  always @(posedge test_en) begin
    test_rise_index = clk_rises;
    old_search_edges = clk_rises + SYNC_CYCLES;
    search_held = rst_n !== 1'b1 || (done !== 1'b1 && cycles_since_start <= LAST_HELD_CYCLE);
    search_restarted = 1'b0;
  end

  always @(rst_n) begin
    rst_change_time = $realtime;
    if (rst_n === 1'b0 && test_en === 1'b1) begin
      test_rise_index = clk_rises;
      search_held = 1'b1;
    end
  end

  // comparator clock
  int cmp_clk_pulses = 0;
  int cmp_clk_rise_index = 0;
  bit cmp_clk_reset = 1'b0;

  always @(posedge rst_n) cmp_clk_pulses = 0;

  always @(posedge vin_ok) if (rst_n === 1'b1) cmp_clk_pulses = 0;

  always @(negedge test_en) begin
    if (search_held && rst_n === 1'b1 && clk_rises > test_rise_index) begin
      cycles_since_start = 0;
      cmp_clk_pulses = 0;
      search_restarted = 1'b1;
    end
    search_held = 1'b0;
  end

  always @(negedge rst_n) cmp_clk_reset = 1'b1;

  always @(posedge cmp_clk) begin
    cmp_clk_rise_index = clk_rises;
    cmp_clk_reset = 1'b0;
    if (search_restarted && clk_rises <= old_search_edges) begin
      // a pulse of the old search, after a short override, whose decision is dropped
    end else if (checking && done === 1'b1) fail("cmp_clk rose after done");
    else if (checking && test_en === 1'b1 && clk_rises - test_rise_index > SYNC_CYCLES)
      fail($sformatf("cmp_clk rose %0d clock cycles after test_en", clk_rises - test_rise_index));
    else begin
      cmp_clk_pulses++;
      if (checking &&
          cycles_since_start != FIRST_CMP_CLK_CYCLE + SLOT_CYCLES * (cmp_clk_pulses - 1))
        fail($sformatf("cmp_clk pulse %0d rose %0d clock cycles after the start, not %0d",
                       cmp_clk_pulses, cycles_since_start,
                       FIRST_CMP_CLK_CYCLE + SLOT_CYCLES * (cmp_clk_pulses - 1)));
    end
  end

  always @(negedge cmp_clk)
    if (checking && !cmp_clk_reset && clk_rises != cmp_clk_rise_index + 1)
      fail($sformatf("cmp_clk high for %0d clock cycles, not 1", clk_rises - cmp_clk_rise_index));

  // low-power bookkeeping
  // the window opens two clock edges after the edge that first sees lp_en with
  // done high; a low pulse of lp_en restarts the period only if a clock edge sees it
  int  lp_start_index = 0;
  int  lp_rise_index = 0;
  int  lp_fall_index = 0;
  int  lp_low_edges = 0;
  bit  lp_started = 1'b0;
  realtime lp_change_time = -1.0;
  int  low_power_cases = 0;

  always @(posedge clk) if (lp_en !== 1'b1) lp_low_edges++;

  always @(negedge done) lp_started = 1'b0;

  always @(posedge done)
    if (lp_en === 1'b1) begin
      lp_start_index = clk_rises;
      lp_started = 1'b1;
    end

  always @(negedge lp_en) begin
    lp_change_time = $realtime;
    lp_fall_index = clk_rises;
    lp_low_edges = 0;
    #1;
    if (checking && ea_sleep !== 1'b0) fail("ea_sleep still high 1 ns after lp_en fell");
  end

  always @(posedge lp_en) begin
    bit fresh;

    lp_change_time = $realtime;
    lp_rise_index = clk_rises;
    fresh = !lp_started || lp_low_edges > SYNC_CYCLES - 1;
    if (done === 1'b1 && (!lp_started || lp_low_edges > 0)) begin
      lp_start_index = clk_rises;
      lp_started = 1'b1;
    end
    #1;
    if (checking && fresh && ea_sleep !== 1'b0)
      fail("ea_sleep high on entry to the low-power mode");
  end

  // the window and the sleep, 1 ns after each rising edge
  always @(posedge clk) begin
    int phase;
    bit expected;

    #1;
    if (checking && done === 1'b1 && lp_en === 1'b1 && lp_started) begin
      phase = clk_rises - lp_start_index - SYNC_CYCLES;
      expected = phase >= 0 && phase % dut.LP_PERIOD_CYCLES >= dut.LP_WINDOW_CYCLES;
      if (ea_sleep !== expected)
        fail($sformatf("ea_sleep %b, not %b, %0d clock cycles into the low-power mode", ea_sleep,
                       expected, phase));
    end
  end

  always @(ea_sleep)
    if (checking && $realtime != clk_rise_time && $realtime != lp_change_time &&
        $realtime != rst_change_time)
      fail($sformatf("ea_sleep moved to %b between clock edges", ea_sleep));

  // ea_sleep drives the amplifier's level shifter, so it moves at most once in
  // a time step, and each stay awake in the mode is recorded for the steady case
  realtime sleep_change_time = -1.0;
  realtime sleep_fall_time = 0.0;
  realtime awake_span = 0.0;
  int      sleep_falls = 0;
  int      sleep_rises = 0;

  always @(ea_sleep) begin
    if (checking && $realtime == sleep_change_time)
      fail($sformatf("ea_sleep moved twice at %0.3f us", $realtime / 1000.0));
    sleep_change_time = $realtime;
  end

  always @(negedge ea_sleep) begin
    sleep_falls++;
    sleep_fall_time = $realtime;
  end

  always @(posedge ea_sleep) begin
    sleep_rises++;
    awake_span = $realtime - sleep_fall_time;
  end

  // gated clock
  // each pulse is checked 1 ns after it starts or ends, so that the records of
  // clk's own edges are settled whatever the order of events within a time step
  realtime gated_rise_time = 0.0;
  realtime gated_fall_time = 0.0;

  always @(posedge dut.gated_clk) begin
    logic done_before;

    gated_rise_time = $realtime;
    done_before = done;
    #1;
    if (checking && done_before === 1'b1 && lp_en !== 1'b1 &&
        clk_rises - lp_fall_index > LP_EXIT_EDGES)
      fail("gated clock edge after done");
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
    if (checking && unknown(9'(dut.gated_clk))) fail("gated clock unknown");

  // the gate stays open through the low-power mode
  always @(posedge clk) begin
    #1;
    if (checking && done === 1'b1 && lp_en === 1'b1 && clk_rises > lp_rise_index &&
        dut.gated_clk !== 1'b1)
      fail("gated clock stopped in the low-power mode");
  end

  // outputs against the inputs that drive them at once
  task automatic check_outputs(input string when);
    if (unknown({trim, cmp_clk, done, hold, ea_sleep}))
      fail($sformatf("unknown output %s: trim %b, cmp_clk %b, done %b, hold %b, ea_sleep %b", when,
                     trim, cmp_clk, done, hold, ea_sleep));
    if (test_en === 1'b1 && trim !== test_code)
      fail($sformatf("trim %b with test_en high and test_code %b, %s", trim, test_code, when));
    if (hold !== (done | test_en))
      fail($sformatf("hold %b with done %b and test_en %b, %s", hold, done, test_en, when));
    if (ea_sleep === 1'b1 && (done !== 1'b1 || lp_en !== 1'b1))
      fail($sformatf("ea_sleep high with done %b and lp_en %b, %s", done, lp_en, when));
  endtask

  always @(posedge clk) begin
    #1;
    if (checking) check_outputs("after a clock edge");
  end

  always @(test_en or test_code or lp_en) begin
    #1;
    if (checking) check_outputs("after an input change");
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

  // the ladder shows test_code instead of the reset code while test_en is high
  task automatic check_reset_outputs(input string label);
    logic [4:0] expected;

    expected = test_en === 1'b1 ? test_code : 5'b10000;
    if (trim !== expected || done !== 1'b0 || cmp_clk !== 1'b0 || ea_sleep !== 1'b0)
      fail($sformatf("%s: trim %b, done %b, cmp_clk %b, ea_sleep %b, not %b, 0, 0, 0", label, trim,
                     done, cmp_clk, ea_sleep, expected));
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

  // search to done
  task automatic wait_done(input real target, input string label, output logic [4:0] code);
    int expected;

    expected = reference_code(target);
    for (int cycle = 0; cycle < DONE_TIMEOUT && done !== 1'b1; cycle++) begin
      @(posedge clk);
      #1;
    end
    code = trim;
    if (done !== 1'b1) begin
      fail($sformatf("%s: done still low %0d cycles after the start", label, DONE_TIMEOUT));
      return;
    end

    if (code !== 5'(expected))
      fail($sformatf("%s: code %b, expected %b (vboot %.5f V, offset %.2f mV)", label, code,
                     5'(expected), target, model.offset * 1e3));
    if (cmp_clk_pulses != 5)
      fail($sformatf("%s: %0d cmp_clk pulses before done, not 5", label, cmp_clk_pulses));
  endtask

  // search to done, then hold
  task automatic finish_search(input real target, input int hold_cycles, input string label);
    logic [4:0] code;

    wait_done(target, label, code);
    if (done === 1'b1) check_hold(code, hold_cycles, label);
  endtask

  // with the clock stopped, the low-power state must be back at rest, or the
  // next entry could start part way through a period
  task automatic check_hold(input logic [4:0] code, input int hold_cycles, input string label);
    repeat (hold_cycles) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || trim !== code || cmp_clk !== 1'b0 || dut.gated_clk !== 1'b0)
        fail($sformatf("%s: after done trim %b, done %b, cmp_clk %b, gated clock %b", label, trim,
                       done, cmp_clk, dut.gated_clk));
      if (dut.lp_sync !== '0 || dut.lp_count !== '0)
        fail($sformatf("%s: clock stopped with lp_sync %b and lp_count %0d", label, dut.lp_sync,
                       dut.lp_count));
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
    hold_flag_low(outage, SYNC_CYCLES + 1, label);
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

  // override

  task automatic after_edge(input int offset_index);
    @(posedge clk);
    #(edge_offsets[offset_index]);
  endtask

  function automatic string offset_text(input int offset_index);
    return $sformatf("%0.0f ns", edge_offsets[offset_index]);
  endfunction

  task automatic check_held(input string label);
    if (done !== 1'b0) fail($sformatf("%s: done %b while the search is held", label, done));
  endtask

  // test_en up and down again while rst_n is low changes nothing
  task automatic override_in_reset(input int rise_index, input int fall_index, input real target,
                                   input logic [4:0] forced);
    string label;

    label = $sformatf("test_en within reset, up %s and down %s after an edge",
                      offset_text(rise_index), offset_text(fall_index));
    override_cases++;
    enter_reset(1'b1, 1, label);
    #1;
    test_code = forced;
    after_edge(rise_index);
    test_en = 1'b1;
    vboot = target;
    @(posedge clk);
    #1;
    check_reset_outputs(label);
    after_edge(fall_index);
    test_en = 1'b0;
    #1;
    check_reset_outputs(label);
    leave_reset(1'b0);
    finish_search(target, HOLD_CYCLES, label);
  endtask

  // test_en high across the release of rst_n, down after some clock edges
  task automatic override_from_reset(input int cycles, input int fall_index, input real target,
                                     input logic [4:0] forced);
    string label;

    label = $sformatf("test_en from reset to %0d cycles after rst_n, down %s after the edge",
                      cycles, offset_text(fall_index));
    override_cases++;
    enter_reset(1'b0, 1, label);
    #1;
    test_code = forced;
    test_en = 1'b1;
    vboot = target;
    @(posedge clk);
    #1;
    check_reset_outputs(label);
    leave_reset(1'b1);
    if (cycles == 0) begin
      #1000;
    end else begin
      repeat (cycles - 1) begin
        @(posedge clk);
        #1;
        check_held(label);
      end
      after_edge(fall_index);
    end
    test_en = 1'b0;
    #1;
    check_reset_outputs(label);
    finish_search(target, HOLD_CYCLES, label);
  endtask

  // test_en up during a search, which is held and starts again when it falls,
  // unless it rose after the last comparator pulse had begun
  task automatic override_in_search(input int start, input int hold_edges, input int rise_index,
                                    input int fall_index, input real first, input real second,
                                    input logic [4:0] forced);
    string label;
    bit held;

    held = start <= LAST_HELD_CYCLE;
    label = $sformatf("test_en up %s after edge %0d for %0d edges, down %s after an edge",
                      offset_text(rise_index), start, hold_edges, offset_text(fall_index));
    override_cases++;
    enter_reset(1'b0, 2, label);
    vboot = first;
    leave_reset(1'b0);
    repeat (start - 1) @(posedge clk);
    after_edge(rise_index);
    test_code = forced;
    test_en = 1'b1;
    if (held) vboot = second;
    for (int edge_count = 1; edge_count < hold_edges; edge_count++) begin
      @(posedge clk);
      #1;
      if (held) check_held(label);
      #1;
      test_code = 5'(forced + 5'(7 * edge_count));
    end
    after_edge(fall_index);
    test_en = 1'b0;
    #1;
    if (held && hold_edges > SYNC_CYCLES) check_reset_outputs(label);
    finish_search(held ? second : first, HOLD_CYCLES, label);
  endtask

  // every code forced after done, each held across one clock edge, then the
  // found code back without a search although vboot has moved
  task automatic override_after_done(input int rise_index, input int fall_index, input real first,
                                     input real second);
    string label;
    logic [4:0] code;

    label = $sformatf("test_en after done, up %s and down %s after an edge",
                      offset_text(rise_index), offset_text(fall_index));
    override_cases++;
    search(first, 1'b1, HOLD_CYCLES, label);
    code = trim;
    vboot = second;
    after_edge(rise_index);
    test_code = ~code;
    test_en = 1'b1;
    for (int forced = 0; forced < 32; forced++) begin
      after_edge((rise_index + forced) % EDGE_OFFSETS);
      test_code = 5'(forced);
      #1;
      if (done !== 1'b1 || cmp_clk !== 1'b0)
        fail($sformatf("%s: code %b forced, done %b, cmp_clk %b", label, test_code, done, cmp_clk));
    end
    after_edge(fall_index);
    test_en = 1'b0;
    #1;
    if (trim !== code || done !== 1'b1)
      fail($sformatf("%s: trim %b and done %b after test_en fell, not %b and 1", label, trim, done,
                     code));
    check_hold(code, DONE_TIMEOUT, label);
  endtask

  // rst_n asserted after done with the override on, which then holds the new search
  task automatic override_reset_after_done(input int fall_index, input real first,
                                           input real second, input logic [4:0] forced);
    string label;

    label = $sformatf("rst_n asserted with test_en high after done, test_en down %s after an edge",
                      offset_text(fall_index));
    override_cases++;
    search(first, 1'b0, HOLD_CYCLES, label);
    after_edge(fall_index);
    test_code = forced;
    test_en = 1'b1;
    enter_reset(1'b1, 2, label);
    vboot = second;
    leave_reset(1'b0);
    repeat (3 * SLOT_CYCLES) begin
      @(posedge clk);
      #1;
      check_held(label);
    end
    after_edge(fall_index);
    test_en = 1'b0;
    finish_search(second, HOLD_CYCLES, label);
  endtask

  // low-power mode

  // one entry after done, lp_en high over some clock edges, then the clock must stop
  task automatic low_power(input logic [4:0] code, input int entry_index, input int exit_index,
                           input int edges);
    string label;

    label = $sformatf("low-power mode for %0d edges, up %s and down %s after an edge", edges,
                      offset_text(entry_index), offset_text(exit_index));
    low_power_cases++;
    after_edge(entry_index);
    lp_en = 1'b1;
    if (edges == 0) begin
      #((PERIOD - edge_offsets[entry_index]) / 2.0);
    end else begin
      repeat (edges - 1) begin
        @(posedge clk);
        #1;
        if (done !== 1'b1 || trim !== code)
          fail($sformatf("%s: trim %b, done %b in the mode", label, trim, done));
      end
      after_edge(exit_index);
    end
    lp_en = 1'b0;
    repeat (LP_EXIT_EDGES) @(posedge clk);
    check_hold(code, HOLD_CYCLES, label);
  endtask

  // low pulses of lp_en within the mode: one that no edge sees, one across one
  // edge and one across two, then the override while the mode runs
  task automatic low_power_pulses(input logic [4:0] code);
    string label;

    label = "low pulses of lp_en in the low-power mode";
    low_power_cases++;
    after_edge(1);
    lp_en = 1'b1;
    repeat (dut.LP_PERIOD_CYCLES + dut.LP_WINDOW_CYCLES + 2) @(posedge clk);
    after_edge(0);
    lp_en = 1'b0;
    #(HALF_PERIOD);
    lp_en = 1'b1;
    repeat (dut.LP_PERIOD_CYCLES / 2) @(posedge clk);
    after_edge(4);
    lp_en = 1'b0;
    after_edge(1);
    lp_en = 1'b1;
    repeat (dut.LP_PERIOD_CYCLES + SYNC_CYCLES) @(posedge clk);
    after_edge(2);
    lp_en = 1'b0;
    @(posedge clk);
    after_edge(3);
    lp_en = 1'b1;
    repeat (dut.LP_PERIOD_CYCLES / 2) @(posedge clk);
    for (int forced = 0; forced < 8; forced++) begin
      after_edge(forced % EDGE_OFFSETS);
      test_code = 5'(3 * forced + 1);
      test_en = forced < 7;
    end
    repeat (dut.LP_PERIOD_CYCLES) @(posedge clk);
    after_edge(5);
    lp_en = 1'b0;
    repeat (LP_EXIT_EDGES) @(posedge clk);
    check_hold(code, HOLD_CYCLES, label);
  endtask

  // whole periods from the first sleep: in each, ea_sleep falls once and rises
  // once, and the amplifier is awake for exactly the window
  task automatic low_power_steady(input logic [4:0] code);
    string label;
    int falls;
    int rises;

    label = "ea_sleep over whole periods of the low-power mode";
    low_power_cases++;
    after_edge(1);
    lp_en = 1'b1;
    repeat (SYNC_CYCLES + dut.LP_WINDOW_CYCLES) @(posedge clk);
    #1;
    if (ea_sleep !== 1'b1) fail($sformatf("%s: ea_sleep %b at the first sleep", label, ea_sleep));
    for (int period = 0; period < STEADY_PERIODS; period++) begin
      falls = sleep_falls;
      rises = sleep_rises;
      repeat (dut.LP_PERIOD_CYCLES) @(posedge clk);
      #1;
      if (sleep_falls - falls != 1 || sleep_rises - rises != 1)
        fail($sformatf("%s: %0d falls and %0d rises of ea_sleep in period %0d, not one each", label,
                       sleep_falls - falls, sleep_rises - rises, period));
      else if (awake_span < dut.LP_WINDOW_CYCLES * PERIOD - 0.01 ||
               awake_span > dut.LP_WINDOW_CYCLES * PERIOD + 0.01)
        fail($sformatf("%s: awake for %0.3f us in period %0d, not %0d clock cycles", label,
                       awake_span / 1000.0, period, dut.LP_WINDOW_CYCLES));
    end
    after_edge(3);
    lp_en = 1'b0;
    repeat (LP_EXIT_EDGES) @(posedge clk);
    check_hold(code, HOLD_CYCLES, label);
  endtask

  // lp_en moving before done is ignored, and the clock stops at done
  task automatic low_power_before_done(input int offset_index, input real target);
    string label;

    label = $sformatf("lp_en moving before done, %s after edges", offset_text(offset_index));
    low_power_cases++;
    enter_reset(1'b1, 1, label);
    vboot = target;
    after_edge(offset_index);
    lp_en = 1'b1;
    leave_reset(1'b0);
    for (int toggle = 0; toggle < 5; toggle++) begin
      repeat (2 + toggle) @(posedge clk);
      after_edge((offset_index + toggle) % EDGE_OFFSETS);
      lp_en = !lp_en;
    end
    if (lp_en === 1'b1) fail($sformatf("%s: lp_en left high", label));
    finish_search(target, HOLD_CYCLES, label);
  endtask

  // lp_en high through the search, so the mode starts at done, then rst_n
  // asserted inside the mode and a second search with lp_en still high
  task automatic low_power_through_done(input int offset_index, input real first,
                                        input real second);
    string label;
    logic [4:0] code;

    label = $sformatf("lp_en high through done, rst_n in the mode %s after an edge",
                      offset_text(offset_index));
    low_power_cases++;
    enter_reset(1'b0, 1, label);
    vboot = first;
    lp_en = 1'b1;
    leave_reset(1'b1);
    wait_done(first, label, code);
    repeat (2 * dut.LP_PERIOD_CYCLES + dut.LP_WINDOW_CYCLES + offset_index) @(posedge clk);
    enter_reset(offset_index < EDGE_OFFSETS / 2, 2, label);
    vboot = second;
    leave_reset(1'b0);
    wait_done(second, label, code);
    repeat (dut.LP_PERIOD_CYCLES + dut.LP_WINDOW_CYCLES + SYNC_CYCLES) @(posedge clk);
    after_edge(offset_index);
    lp_en = 1'b0;
    repeat (LP_EXIT_EDGES) @(posedge clk);
    check_hold(code, HOLD_CYCLES, label);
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
      for (int cycles = 1; cycles <= DONE_CYCLES - SYNC_CYCLES - 1; cycles++) begin
        lost_flag(cycles, phase, SYNC_CYCLES + 1 + cycles % 5, threshold(cycles) + MARGIN,
                  threshold(31 - cycles) - MARGIN);
        searches++;
      end
      flag_after_done(phase, threshold(9) + MARGIN, threshold(24) - MARGIN);
      searches++;
    end

    // tester override before rst_n rises, at every pair of offsets in the clock period
    for (int rise = 0; rise < EDGE_OFFSETS; rise++)
      for (int fall = 0; fall < EDGE_OFFSETS; fall++) begin
        override_in_reset(rise, fall, threshold(4 + 3 * rise + fall) + MARGIN, 5'(5 * rise + fall));
        searches++;
      end
    for (int cycles = 0; cycles <= SYNC_CYCLES + 2; cycles++)
      for (int fall = 0; fall < EDGE_OFFSETS; fall++) begin
        override_from_reset(cycles, fall, threshold(27 - 4 * cycles - fall) - MARGIN,
                            5'(31 - 3 * fall - cycles));
        searches++;
      end

    // during a search, from the settling phase to the last slot
    for (int pass = 0; pass < 2; pass++)
      for (int rise = 0; rise < EDGE_OFFSETS; rise++)
        for (int fall = 0; fall < EDGE_OFFSETS; fall++) begin
          int index;

          index = EDGE_OFFSETS * rise + fall + 11 * pass;
          override_in_search(override_start_cycles[index % OVERRIDE_STARTS], 1 + 5 * index % 29,
                             rise, fall, threshold(2 + index % 27) + MARGIN,
                             threshold(29 - index % 27) - MARGIN, 5'(index));
          searches++;
        end
    override_in_search(12, LONG_HOLD_CYCLES, 1, 4, threshold(20) - MARGIN, threshold(6) + MARGIN,
                       5'b01010);
    searches++;

    // after done, and rst_n asserted under the override
    for (int rise = 0; rise < EDGE_OFFSETS; rise++) begin
      override_after_done(rise, (rise + 2) % EDGE_OFFSETS, threshold(5 + 4 * rise) + MARGIN,
                          threshold(26 - 3 * rise) - MARGIN);
      override_after_done(rise, (rise + 5) % EDGE_OFFSETS, threshold(30 - 4 * rise) - MARGIN,
                          threshold(3 + 3 * rise) + MARGIN);
      override_reset_after_done(rise, threshold(8 + rise) + MARGIN, threshold(23 - rise) - MARGIN,
                                5'(9 * rise));
      searches += 3;
    end

    // low-power mode: every length of stay up to a period and a window past the
    // first, entered and left at each offset
    search(threshold(17) + MARGIN, 1'b0, HOLD_CYCLES, "search before the low-power mode");
    searches++;
    begin
      logic [4:0] code;

      code = trim;
      for (int edges = 0; edges <= dut.LP_PERIOD_CYCLES + dut.LP_WINDOW_CYCLES + SYNC_CYCLES + 1;
           edges++)
        low_power(code, edges % EDGE_OFFSETS, (edges + edges / EDGE_OFFSETS) % EDGE_OFFSETS, edges);
      low_power_pulses(code);
      low_power_steady(code);
    end
    for (int index = 0; index < EDGE_OFFSETS; index++) begin
      low_power_before_done(index, threshold(11 + 2 * index) - MARGIN);
      low_power_through_done(index, threshold(25 - 3 * index) + MARGIN,
                             threshold(4 + 3 * index) - MARGIN);
      searches += 3;
    end

    $display("searches = %0d", searches);
    $display("override_cases = %0d", override_cases);
    $display("low_power_cases = %0d", low_power_cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
