`timescale 1ns / 1ps

module ldo_cal_reset_tb;

  // the comparator's latch has no defined state before its first clock, nor
  // the dropout flag before its comparator is biased
  logic cmp = 1'bx;
  logic vin_ok = 1'bx;

  // rst_n high at start
  logic       clk_high = 1'b0;
  logic       rst_n_high = 1'b1;
  logic [4:0] trim_high;
  logic       cmp_clk_high;
  logic       done_high;
  logic       hold_high;
  logic       ea_sleep_high;

  ldo_cal cal_high (
      .clk      (clk_high),
      .rst_n    (rst_n_high),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .trim     (trim_high),
      .cmp_clk  (cmp_clk_high),
      .done     (done_high),
      .hold     (hold_high),
      .ea_sleep (ea_sleep_high)
  );

  // rst_n unknown at start
  logic       clk_rst_unknown = 1'b0;
  logic       rst_n_rst_unknown;
  logic [4:0] trim_rst_unknown;
  logic       cmp_clk_rst_unknown;
  logic       done_rst_unknown;
  logic       hold_rst_unknown;
  logic       ea_sleep_rst_unknown;

  ldo_cal cal_rst_unknown (
      .clk      (clk_rst_unknown),
      .rst_n    (rst_n_rst_unknown),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .trim     (trim_rst_unknown),
      .cmp_clk  (cmp_clk_rst_unknown),
      .done     (done_rst_unknown),
      .hold     (hold_rst_unknown),
      .ea_sleep (ea_sleep_rst_unknown)
  );

  // clk and rst_n unknown at start, clk left unknown
  logic       clk_clk_unknown;
  logic       rst_n_clk_unknown;
  logic [4:0] trim_clk_unknown;
  logic       cmp_clk_clk_unknown;
  logic       done_clk_unknown;
  logic       hold_clk_unknown;
  logic       ea_sleep_clk_unknown;

  ldo_cal cal_clk_unknown (
      .clk      (clk_clk_unknown),
      .rst_n    (rst_n_clk_unknown),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .trim     (trim_clk_unknown),
      .cmp_clk  (cmp_clk_clk_unknown),
      .done     (done_clk_unknown),
      .hold     (hold_clk_unknown),
      .ea_sleep (ea_sleep_clk_unknown)
  );

  // rst_n low from time zero, so the reset is never seen as an edge
  logic       clk_from_start = 1'b0;
  logic       rst_n_from_start = 1'b0;
  logic [4:0] trim_from_start;
  logic       cmp_clk_from_start;
  logic       done_from_start;
  logic       hold_from_start;
  logic       ea_sleep_from_start;

  ldo_cal cal_from_start (
      .clk      (clk_from_start),
      .rst_n    (rst_n_from_start),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .trim     (trim_from_start),
      .cmp_clk  (cmp_clk_from_start),
      .done     (done_from_start),
      .hold     (hold_from_start),
      .ea_sleep (ea_sleep_from_start)
  );

  // a search clocked with the flag unknown, then rst_n asserted
  logic       clk_flag_unknown = 1'b0;
  logic       rst_n_flag_unknown = 1'b0;
  logic [4:0] trim_flag_unknown;
  logic       cmp_clk_flag_unknown;
  logic       done_flag_unknown;
  logic       hold_flag_unknown;
  logic       ea_sleep_flag_unknown;

  ldo_cal cal_flag_unknown (
      .clk      (clk_flag_unknown),
      .rst_n    (rst_n_flag_unknown),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .trim     (trim_flag_unknown),
      .cmp_clk  (cmp_clk_flag_unknown),
      .done     (done_flag_unknown),
      .hold     (hold_flag_unknown),
      .ea_sleep (ea_sleep_flag_unknown)
  );

  // override and low-power inputs high from the start, unknown flag, rst_n asserted
  logic       clk_inputs_high = 1'b0;
  logic       rst_n_inputs_high = 1'b1;
  logic [4:0] trim_inputs_high;
  logic       cmp_clk_inputs_high;
  logic       done_inputs_high;
  logic       hold_inputs_high;
  logic       ea_sleep_inputs_high;

  ldo_cal cal_inputs_high (
      .clk      (clk_inputs_high),
      .rst_n    (rst_n_inputs_high),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (1'b1),
      .test_code(5'b01101),
      .lp_en    (1'b1),
      .trim     (trim_inputs_high),
      .cmp_clk  (cmp_clk_inputs_high),
      .done     (done_inputs_high),
      .hold     (hold_inputs_high),
      .ea_sleep (ea_sleep_inputs_high)
  );

  // a search to done, the override and the low-power mode switched while the
  // clock runs, then rst_n asserted inside the mode with the override released
  logic       clk_mode = 1'b0;
  logic       rst_n_mode = 1'b0;
  logic       test_en_mode = 1'b0;
  logic [4:0] test_code_mode = 5'b00000;
  logic       lp_en_mode = 1'b0;
  logic [4:0] trim_mode;
  logic       cmp_clk_mode;
  logic       done_mode;
  logic       hold_mode;
  logic       ea_sleep_mode;
  logic       ea_sleep_seen = 1'b0;

  ldo_cal cal_mode (
      .clk      (clk_mode),
      .rst_n    (rst_n_mode),
      .cmp      (1'b0),
      .vin_ok   (1'b1),
      .test_en  (test_en_mode),
      .test_code(test_code_mode),
      .lp_en    (lp_en_mode),
      .trim     (trim_mode),
      .cmp_clk  (cmp_clk_mode),
      .done     (done_mode),
      .hold     (hold_mode),
      .ea_sleep (ea_sleep_mode)
  );

  always @(posedge ea_sleep_mode) ea_sleep_seen = 1'b1;

  function automatic int count_unknown(input string label, input logic [4:0] trim,
                                       input logic cmp_clk, input logic done, input logic hold,
                                       input logic ea_sleep);
    logic [8:0] outputs;
    int unknown = 0;

    outputs = {trim, cmp_clk, done, hold, ea_sleep};
    for (int index = 0; index < 9; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    $display("%s: trim %b, cmp_clk %b, done %b, hold %b, ea_sleep %b, %0d unknown", label, trim,
             cmp_clk, done, hold, ea_sleep, unknown);
    return unknown;
  endfunction

  int unknown_outputs = 0;
  int unknown_from_start = 0;

  task automatic pulse_mode_clock();
    #100;
    clk_mode = 1'b1;
    #100;
    clk_mode = 1'b0;
  endtask

  initial begin
    #100;
    clk_flag_unknown = 1'b1;
    clk_inputs_high = 1'b1;
    #100;
    clk_flag_unknown = 1'b0;
    clk_inputs_high = 1'b0;
    rst_n_flag_unknown = 1'b1;
    repeat (4) begin
      #100;
      clk_flag_unknown = 1'b1;
      clk_inputs_high = 1'b1;
      #100;
      clk_flag_unknown = 1'b0;
      clk_inputs_high = 1'b0;
    end
    #100;
    rst_n_high = 1'b0;
    rst_n_rst_unknown = 1'b0;
    rst_n_clk_unknown = 1'b0;
    rst_n_flag_unknown = 1'b0;
    rst_n_inputs_high = 1'b0;
    #1000;

    // the mode instance: reset by an edge, a search, the override, then the mode
    pulse_mode_clock();
    rst_n_mode = 1'b1;
    repeat (40) pulse_mode_clock();
    test_code_mode = 5'b10110;
    test_en_mode = 1'b1;
    repeat (3) pulse_mode_clock();
    lp_en_mode = 1'b1;
    repeat (20) pulse_mode_clock();
    test_en_mode = 1'b0;
    #50;
    rst_n_mode = 1'b0;
    #1000;

    unknown_outputs += count_unknown("rst_n high at start", trim_high, cmp_clk_high, done_high,
                                     hold_high, ea_sleep_high);
    unknown_outputs += count_unknown("rst_n unknown at start", trim_rst_unknown, cmp_clk_rst_unknown,
                                     done_rst_unknown, hold_rst_unknown, ea_sleep_rst_unknown);
    unknown_outputs += count_unknown("clk and rst_n unknown at start", trim_clk_unknown,
                                     cmp_clk_clk_unknown, done_clk_unknown, hold_clk_unknown,
                                     ea_sleep_clk_unknown);
    unknown_outputs += count_unknown("vin_ok unknown during a search", trim_flag_unknown,
                                     cmp_clk_flag_unknown, done_flag_unknown, hold_flag_unknown,
                                     ea_sleep_flag_unknown);
    unknown_outputs += count_unknown("test_en, test_code 01101 and lp_en high from the start",
                                     trim_inputs_high, cmp_clk_inputs_high, done_inputs_high,
                                     hold_inputs_high, ea_sleep_inputs_high);
    unknown_outputs += count_unknown(
        $sformatf("reset in the low-power mode after done, ea_sleep seen high %b", ea_sleep_seen),
        trim_mode, cmp_clk_mode, done_mode, hold_mode, ea_sleep_mode);
    unknown_from_start = count_unknown("rst_n low from time zero", trim_from_start,
                                       cmp_clk_from_start, done_from_start, hold_from_start,
                                       ea_sleep_from_start);

    clk_from_start = 1'b1;
    #1000;
    void'(count_unknown("rst_n low from time zero, after one clock edge", trim_from_start,
                        cmp_clk_from_start, done_from_start, hold_from_start, ea_sleep_from_start));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_outputs_reset_from_start = %0d", unknown_from_start);
    $finish;
  end

endmodule
