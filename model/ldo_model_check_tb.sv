`timescale 1ns / 1ps

// ldo_model at every code, then calibrated at 27 C with the resistor's coefficient, overridden and handed
// back, and held at other temperatures
module ldo_model_check_tb;

  localparam real CLOCK_HALF_NS = 15259.0;
  localparam real RLOAD = 60.0e3;
  localparam real VBOOT = 0.6;
  localparam real FIRST_HOLD_NS = 300000.0;
  localparam real HOLD_NS = 60000.0;
  localparam real RESET_NS = 100000.0;
  localparam real TIMEOUT_NS = 2.0e6;
  localparam real CALIBRATION_TEMP = 27.0;
  localparam int TEMPS = 2;
  real held_temps[TEMPS] = '{0.0, 70.0};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       forced = 1'b1;
  logic [4:0] forced_trim = '0;
  logic       forced_done = 1'b0;
  logic       test_en = 1'b0;
  logic [4:0] test_code = '0;
  logic       cmp;
  logic       cmp_clk;
  logic       cal_done;
  logic       cal_hold;
  logic [4:0] cal_trim;
  logic [4:0] trim;
  logic       done;
  real        vboot = VBOOT;
  real        iload;
  real        vout;
  real        fb;
  real        iq;

  ldo_cal cal (
      .clk      (clk),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .vin_ok   (1'b1),
      .trim     (cal_trim),
      .cmp_clk  (cmp_clk),
      .done     (cal_done),
      .test_en  (test_en),
      .test_code(test_code),
      .lp_en    (1'b0),
      .hold     (cal_hold),
      .ea_sleep ()
  );

  assign trim = forced ? forced_trim : cal_trim;
  assign done = forced ? forced_done : cal_hold;

  ldo_model model (
      .trim   (trim),
      .done   (done),
      .cmp_clk(forced ? 1'b0 : cmp_clk),
      .vboot  (vboot),
      .iload  (iload),
      .cmp    (cmp),
      .vout   (vout),
      .fb     (fb),
      .iq     (iq)
  );

  always @(vout) iload = vout / RLOAD;

  int cmp_clk_pulses = 0;
  always @(posedge cmp_clk) cmp_clk_pulses++;

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #(CLOCK_HALF_NS);
      clk = 1'b0;
      #(CLOCK_HALF_NS);
    end
  end

  initial begin
    logic [4:0] code;
    real calibrated_vout;
    int pulses;

    // every code with done low and high, at the fit's temperature
    #(FIRST_HOLD_NS - HOLD_NS);
    for (int half = 0; half < 2; half++)
      for (int index = 0; index < 32; index++) begin
        forced_trim = 5'(index);
        forced_done = half[0];
        #(HOLD_NS);
        $display("level %0d %0d %.7f %.7f", index, half, vout, fb);
      end

    // calibration at 27 C with the coefficient in
    model.temperature = CALIBRATION_TEMP;
    model.resistor_tc = 1'b1;
    forced = 1'b0;
    rst_n = 1'b0;
    #(RESET_NS);
    rst_n = 1'b1;
    fork
      @(posedge cal_done);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "ldo_model_check_tb: done never rises");
      end
    join_any
    disable fork;
    if ($isunknown(cal_trim)) $fatal(1, "ldo_model_check_tb: unknown code");
    code = cal_trim;
    $display("calibrated %0d", code);

    // the tester forces the complement of the code and hands back; done holds and no search runs
    #(HOLD_NS);
    calibrated_vout = vout;
    pulses = cmp_clk_pulses;
    test_code = ~code;
    test_en = 1'b1;
    #(HOLD_NS);
    if (cal_trim !== ~code || cal_hold !== 1'b1 || cal_done !== 1'b1)
      $fatal(1, "ldo_model_check_tb: code %b, hold %b, done %b under the override of %b", cal_trim, cal_hold,
             cal_done, ~code);
    $display("forced %0d %.7f", cal_trim, vout);
    test_en = 1'b0;
    #(HOLD_NS);
    if (cal_trim !== code || cal_done !== 1'b1 || cmp_clk_pulses != pulses)
      $fatal(1, "ldo_model_check_tb: code %b, done %b and %0d comparator clocks after the hand-back", cal_trim,
             cal_done, cmp_clk_pulses - pulses);
    if ($abs(vout - calibrated_vout) > 0.1e-3)
      $fatal(1, "ldo_model_check_tb: vout %.6f after the hand-back, %.6f before", vout, calibrated_vout);
    $display("released %0d %.7f", cal_trim, vout);

    // the code held at each temperature
    forced_trim = code;
    forced_done = 1'b1;
    forced = 1'b1;
    for (int index = 0; index < TEMPS; index++) begin
      model.temperature = held_temps[index];
      #(HOLD_NS);
      $display("held %.1f %.7f", held_temps[index], vout);
    end
    $finish;
  end

endmodule
