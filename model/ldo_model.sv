`timescale 1ns / 1ps

// every parameter comes from the file named by +ldo_params=FILE
// done is the hold net of ldo_analog (done, or the tester's override): it inserts the half-LSB
// segment and turns the bleed off
module ldo_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic [4:0] trim,
    input  logic       done,
    input  logic       ea_sleep = 1'b0,
    input  logic       cmp_clk,
    input  real        vboot,
    input  real        iload,
    output logic       cmp,
    output real        vout,
    output real        fb,
    output real        iq
);

  localparam int COUNT = 52;
  localparam int REQUIRED = 50;
  localparam real ABSOLUTE_ZERO = 273.15;

  // conditions of the fit, and the resistor's temperature coefficient about 25 C
  real temp_fit, vin_fit, tc1, tc2;

  // reference: Iref at the fit, its VIN slope, temperature terms and exponent on resistor scale
  real iref, iref_vin, iref_t1, iref_t2, iref_res;

  // diode: Vgs at iref, temperature terms, slope per factor e of current (PTAT), body effect
  real vgs, vgs_t1, vgs_t2, vgs_slope, vgs_body, vgs_body_t1, vgs_body2, vgs_cross, vs_ref;

  // ladder: ground segment, then each switched segment (half LSB, bits 0 to 4) and the on-resistance
  // of its switch with the gate at vout_point; a switch's gate is driven from vout through its inverter
  real ladder_r0, segment[6], switch_on[6], switch_vt, switch_body;

  // divider, amplifier with pass device, load
  real beta, ea_offset, ea_offset_t1, ea_offset_t2, ea_cm, ea_gain, rout, vref_point, vout_point;
  real iload_fit, bleed, tau;

  // comparator
  real offset, kick, tau_kick;

  real iq_search, iq_done;

  // low-power mode, fitted from the whole circuit while ea_sleep is high: the supply current
  // less the load, and the mean VOUT against normal mode
  real iq_sleep, sleep_shift;
  bit  sleep_fitted = 1'b0;

  // operating conditions, which a testbench may change
  real temperature;
  real vin;
  bit  resistor_tc = 1'b0;

  // fb of every code with done low at iload_fit, which the logic's bench reads as its thresholds
  real fb_search[32];

  real fb_dip;

  // circuit equations
  function automatic real resistor_scale();
    real delta = temperature - 25.0;
    return resistor_tc ? 1.0 + tc1 * delta + tc2 * delta * delta : 1.0;
  endfunction

  function automatic real reference_current();
    real delta = temperature - temp_fit;
    return iref * (1.0 + iref_vin * (vin - vin_fit)) * (1.0 + iref_t1 * delta + iref_t2 * delta * delta)
        * $pow(resistor_scale(), -iref_res);
  endfunction

  // walked up from ground: a switch is on while its segment is out, its gate at drive (vout) and its
  // source at the node below, whose voltage also lifts its threshold
  function automatic real ladder(input logic [4:0] code, input logic half, input real drive, input real current);
    logic [5:0] inserted = {code, half};
    real top = current * ladder_r0 * resistor_scale();
    real overdrive;
    for (int index = 0; index < 6; index++)
      if (inserted[index]) top += current * segment[index] * resistor_scale();
      else begin
        overdrive = drive - top - switch_vt - switch_body * top;
        if (overdrive < 0.05) overdrive = 0.05;
        top += current * switch_on[index] * (vout_point - switch_vt) / overdrive;
      end
    return top / current;
  endfunction

  function automatic real diode(input real current, input real source);
    real delta = temperature - temp_fit;
    real log_current = $ln(current / iref);
    real body = source - vs_ref;
    return vgs + vgs_t1 * delta + vgs_t2 * delta * delta
        + vgs_slope * (temperature + ABSOLUTE_ZERO) / (temp_fit + ABSOLUTE_ZERO) * log_current
        + (vgs_body + vgs_body_t1 * delta) * body + vgs_body2 * body * body + vgs_cross * log_current * body;
  endfunction

  function automatic real reference_voltage(input logic [4:0] code, input logic half, input real drive);
    real current = reference_current();
    real source = current * ladder(code, half, drive, current);
    return diode(current, source) + source;
  endfunction

  // loop open: vout = vout_point + gain*(vref - fb - vos) - rout*(load - iload_fit), with fb = beta*vout
  function automatic real loop_vout(input logic [4:0] code, input logic half, input real load, input real drive);
    real vref = reference_voltage(code, half, drive);
    real delta = temperature - temp_fit;
    real vos = ea_offset + ea_offset_t1 * delta + ea_offset_t2 * delta * delta + ea_cm * (vref - vref_point);
    return (vout_point + ea_gain * (vref - vos) - rout * (load - iload_fit)) / (1.0 + ea_gain * beta);
  endfunction

  // the switches see vout itself, so the settled level is found by iteration
  function automatic real settled_vout(input logic [4:0] code, input logic half, input real load);
    real level = vout_point;
    repeat (4) level = loop_vout(code, half, load, level);
    return level;
  endfunction

  // settled level, solved again only when an input moves; a load change of less than LOAD_STEP
  // is followed along the loop's linear load slope, because a testbench's resistive load moves
  // iload at every step
  localparam real LOAD_STEP = 1.0e-7;

  logic [4:0] held_trim;
  logic       held_done;
  logic       held_sleep;
  real        held_load, held_temperature, held_vin, held_level, load_slope;
  bit         held_tc;
  bit         held_valid = 1'b0;

  function automatic real vout_target();
    real load = iload + (done ? 0.0 : bleed);
    if (!held_valid || trim !== held_trim || done !== held_done || ea_sleep !== held_sleep
        || temperature != held_temperature
        || vin != held_vin || resistor_tc != held_tc || $abs(load - held_load) > LOAD_STEP) begin
      held_trim = trim;
      held_done = done;
      held_sleep = ea_sleep;
      held_temperature = temperature;
      held_vin = vin;
      held_tc = resistor_tc;
      held_load = load;
      held_level = settled_vout(trim, done, load) + (ea_sleep === 1'b1 ? sleep_shift : 0.0);
      load_slope = rout / (1.0 + ea_gain * beta);
      held_valid = 1'b1;
    end
    return held_level - load_slope * (load - held_load);
  endfunction

  assign iq = ea_sleep === 1'b1 ? iq_sleep : done ? iq_done : iq_search;

  // a parameter file without the mode's fit serves every run that never raises ea_sleep
  always @(posedge ea_sleep)
    if (ea_sleep === 1'b1 && !sleep_fitted)
      $fatal(1, "ldo_model: ea_sleep rose, but the parameter file holds no iq_sleep and sleep_shift");

  // parameter file
  function automatic int parameter_slot(input string name);
    string names[COUNT] = '{
        "temp_fit", "vin_fit", "tc1", "tc2", "iref", "iref_vin", "iref_t1", "iref_t2", "iref_res",
        "vgs", "vgs_t1", "vgs_t2", "vgs_slope", "vgs_body", "vgs_body_t1", "vgs_body2", "vgs_cross",
        "vs_ref", "ladder_r0", "ladder_half", "ladder_bit0", "ladder_bit1", "ladder_bit2",
        "ladder_bit3", "ladder_bit4", "ladder_half_ron", "ladder_bit0_ron", "ladder_bit1_ron",
        "ladder_bit2_ron", "ladder_bit3_ron", "ladder_bit4_ron", "switch_vt", "switch_body", "beta",
        "ea_offset",
        "ea_offset_t1", "ea_offset_t2", "ea_cm", "ea_gain", "rout", "vref_point", "vout_point", "iload_fit", "bleed", "tau", "offset", "kick",
        "tau_kick", "iq_search", "iq_done", "iq_sleep", "sleep_shift"};
    for (int slot = 0; slot < COUNT; slot++) if (names[slot] == name) return slot;
    return -1;
  endfunction

  task automatic assign_parameter(input int slot, input real value);
    case (slot)
      0: temp_fit = value;
      1: vin_fit = value;
      2: tc1 = value;
      3: tc2 = value;
      4: iref = value;
      5: iref_vin = value;
      6: iref_t1 = value;
      7: iref_t2 = value;
      8: iref_res = value;
      9: vgs = value;
      10: vgs_t1 = value;
      11: vgs_t2 = value;
      12: vgs_slope = value;
      13: vgs_body = value;
      14: vgs_body_t1 = value;
      15: vgs_body2 = value;
      16: vgs_cross = value;
      17: vs_ref = value;
      18: ladder_r0 = value;
      19: segment[0] = value;
      20: segment[1] = value;
      21: segment[2] = value;
      22: segment[3] = value;
      23: segment[4] = value;
      24: segment[5] = value;
      25: switch_on[0] = value;
      26: switch_on[1] = value;
      27: switch_on[2] = value;
      28: switch_on[3] = value;
      29: switch_on[4] = value;
      30: switch_on[5] = value;
      31: switch_vt = value;
      32: switch_body = value;
      33: beta = value;
      34: ea_offset = value;
      35: ea_offset_t1 = value;
      36: ea_offset_t2 = value;
      37: ea_cm = value;
      38: ea_gain = value;
      39: rout = value;
      40: vref_point = value;
      41: vout_point = value;
      42: iload_fit = value;
      43: bleed = value;
      44: tau = value;
      45: offset = value;
      46: kick = value;
      47: tau_kick = value;
      48: iq_search = value;
      49: iq_done = value;
      50: iq_sleep = value;
      51: sleep_shift = value;
    endcase
  endtask

  task automatic fill_thresholds();
    for (int code = 0; code < 32; code++)
      fb_search[code] = beta * settled_vout(5'(code), 1'b0, iload_fit + bleed);
  endtask

  initial begin
    string path, line, name;
    int fd, slot;
    logic [COUNT-1:0] seen;
    real value;

    if (!$value$plusargs("ldo_params=%s", path)) $fatal(1, "ldo_model: no +ldo_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_model: cannot open %s", path);

    seen = '0;
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "ldo_model: bad line '%s'", line);
      slot = parameter_slot(name);
      if (slot < 0) $fatal(1, "ldo_model: unknown parameter %s", name);
      if (seen[slot]) $fatal(1, "ldo_model: %s given twice", name);
      assign_parameter(slot, value);
      seen[slot] = 1'b1;
    end
    $fclose(fd);

    if (seen[REQUIRED-1:0] != '1) $fatal(1, "ldo_model: parameters missing from %s (found %b)", path, seen);
    if (seen[COUNT-1:REQUIRED] != '0 && seen[COUNT-1:REQUIRED] != '1)
      $fatal(1, "ldo_model: %s holds one of iq_sleep and sleep_shift without the other", path);
    sleep_fitted = seen[COUNT-1];
    if (iref <= 0.0 || beta <= 0.0 || ea_gain <= 0.0 || tau <= 0.0 || tau_kick <= 0.0)
      $fatal(1, "ldo_model: iref, beta, ea_gain, tau and tau_kick must be positive");

    temperature = temp_fit;
    vin = vin_fit;
    if ($value$plusargs("ldo_temp=%f", value)) temperature = value;
    if ($test$plusargs("ldo_resistor_tc")) resistor_tc = 1'b1;
    fill_thresholds();
  end

  // loop settling and the comparator's kick, in fixed steps from vout = 0
  initial begin
    real decay, kick_decay, target;
    vout = 0.0;
    fb_dip = 0.0;
    fb = 0.0;
    #0;
    forever begin
      #(STEP_NS);
      decay = $exp(-STEP_NS * 1e-9 / tau);
      kick_decay = $exp(-STEP_NS * 1e-9 / tau_kick);
      target = vout_target();
      vout = target + (vout - target) * decay;
      fb_dip = fb_dip * kick_decay;
      fb = beta * vout - fb_dip;
    end
  end

  // comparator: decides on the rising clock, the set-reset latch holds the decision
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    cmp = (fb - vboot > offset);
    fb_dip = fb_dip + kick;
    fb = beta * vout - fb_dip;
  end

endmodule
