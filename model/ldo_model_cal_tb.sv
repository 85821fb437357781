`timescale 1ns / 1ps

// power-up calibration of ldo_cal around ldo_model, timed as the cal bench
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

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       cmp_clk;
  logic       done;
  logic [4:0] trim;
  real        vboot = VBOOT;
  real        iload;
  real        vout;
  real        fb;
  real        iq;
  real        margin = 1.0;

  ldo_cal cal (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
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

  initial begin
    real done_time, sum;
    int samples;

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
    $finish;
  end

endmodule
