`timescale 1ns / 1ps

// power-up calibration of ldo_cal around ldo_model, timed as the cal bench; with +ldo_low_power,
// lp_en held high throughout and the first whole period of the low-power mode after done
module ldo_model_cal_tb;

  localparam real CLOCK_HIGH_NS = 15259.0;
  localparam real CLOCK_LOW_NS = 15259.0;
  localparam real RESET_RELEASE_NS = 150005.0;
  localparam real RAMP_END_NS = 100000.0;
  localparam real RLOAD = 60.0e3;
  localparam real VBOOT = 0.6;
  localparam real REMOVAL_NS = 20000.0;
  localparam real END_NS = 700000.0;
  localparam real WINDOW_NS = 100000.0;
  localparam real SAMPLE_NS = 100.0;
  localparam real TIMEOUT_NS = 2.2e6;
  localparam real LP_TIMEOUT_NS = 2.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       cmp_clk;
  logic       done;
  logic       hold;
  logic       test_en = 1'b0;
  logic [4:0] test_code = '0;
  logic       lp_en = 1'b0;
  logic       ea_sleep;
  logic [4:0] trim;
  real        vboot = VBOOT;
  real        iload;
  real        vout;
  real        fb;
  real        iq;
  real        margin = 1.0;

  ldo_cal cal (
      .clk      (clk),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .vin_ok   (1'b1),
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
      .trim    (trim),
      .done    (hold),
      .ea_sleep(ea_sleep),
      .cmp_clk (cmp_clk),
      .vboot  (vboot),
      .iload  (iload),
      .cmp    (cmp),
      .vout   (vout),
      .fb     (fb),
      .iq     (iq)
  );

  // 60 kOhm load
  always @(vout) iload = vout / RLOAD;

  // 32.768 kHz, first rising edge at 5 ns as the bench's pulse source crosses mid-swing
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #(CLOCK_HIGH_NS);
      clk = 1'b0;
      #(CLOCK_LOW_NS);
    end
  end

  // decision margins, fb - vboot less the comparator's offset
  always @(posedge cmp_clk) begin
    if ($abs(fb - vboot - model.offset) < margin) margin = $abs(fb - vboot - model.offset);
  end

  task automatic wait_sleep(input string edge_name);
    fork
      @(posedge ea_sleep);
      begin
        #(LP_TIMEOUT_NS);
        $fatal(1, "ldo_model_cal_tb: ea_sleep never rises %s", edge_name);
      end
    join_any
    disable fork;
  endtask

  always @(posedge ea_sleep)
    if (ea_sleep === 1'b1 && done !== 1'b1) $fatal(1, "ldo_model_cal_tb: ea_sleep rises before done");

  initial begin
    real done_time, sum, lp_vout, lp_iq, lp_start;
    int samples;

    // with +ldo_low_power lp_en is high from power-up, and the mode must wait for done
    lp_en = $test$plusargs("ldo_low_power");
    #(RESET_RELEASE_NS);
    rst_n = 1'b1;

    fork
      @(posedge done);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "ldo_model_cal_tb: done never rises");
      end
    join_any
    disable fork;
    done_time = $realtime;

    if (lp_en) begin
      // one whole period, from the start of the first sleep to the start of the second
      wait_sleep("after done");
      lp_start = $realtime;
      lp_vout = 0.0;
      lp_iq = 0.0;
      samples = 0;
      fork
        wait_sleep("a second time");
        forever begin
          #(SAMPLE_NS);
          lp_vout += vout;
          lp_iq += iq;
          samples++;
        end
      join_any
      disable fork;
      $display("code = %0d", trim);
      $display("lp_vout_v = %.7f", lp_vout / samples);
      $display("lp_iq_ua = %.6f", 1e6 * lp_iq / samples);
      $display("lp_sleep_us = %.3f", (lp_start - done_time) * 1e-3);
      $display("lp_period_us = %.3f", ($realtime - lp_start) * 1e-3);
      $finish;
    end

    // vboot is removed after done, as the cal bench does
    #(REMOVAL_NS);
    vboot = 0.0;

    // vout is the mean over the last 100 us of the record
    #(END_NS - REMOVAL_NS - WINDOW_NS);
    sum = 0.0;
    samples = 0;
    repeat ($rtoi(WINDOW_NS / SAMPLE_NS)) begin
      #(SAMPLE_NS);
      sum += vout;
      samples++;
    end

    if (!done || $isunknown(trim)) $fatal(1, "ldo_model_cal_tb: done %b, code %b at the end", done, trim);
    $display("code = %0d", trim);
    $display("vout_v = %.6f", sum / samples);
    $display("margin_mv = %.4f", 1e3 * margin);
    $display("t_done_ms = %.4f", (done_time - RAMP_END_NS) * 1e-6);
    $display("iq_ua = %.6f", 1e6 * iq);
    $finish;
  end

endmodule
