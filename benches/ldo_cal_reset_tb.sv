`timescale 1ns / 1ps

// one ldo_cal with its outputs gathered, trim first
module ldo_cal_reset_case (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       vin_ok,
    input  logic       test_en,
    input  logic [4:0] test_code,
    input  logic       lp_en,
    output logic [8:0] outputs
);

  ldo_cal cal (
      .clk      (clk),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .vin_ok   (vin_ok),
      .test_en  (test_en),
      .test_code(test_code),
      .lp_en    (lp_en),
      .trim     (outputs[8:4]),
      .cmp_clk  (outputs[3]),
      .done     (outputs[2]),
      .hold     (outputs[1]),
      .ea_sleep (outputs[0])
  );

endmodule

module ldo_cal_reset_tb;

  // the comparator's latch has no defined state before its first clock, nor
  // the dropout flag before its comparator is biased
  logic cmp = 1'bx;
  logic vin_ok = 1'bx;

  // rst_n high at start
  logic       clk_high = 1'b0;
  logic       rst_n_high = 1'b1;
  logic [8:0] out_high;
  ldo_cal_reset_case case_high (clk_high, rst_n_high, cmp, vin_ok, 1'b0, 5'b00000, 1'b0, out_high);

  // rst_n unknown at start
  logic       clk_rst_unknown = 1'b0;
  logic       rst_n_rst_unknown;
  logic [8:0] out_rst_unknown;
  ldo_cal_reset_case case_rst_unknown (clk_rst_unknown, rst_n_rst_unknown, cmp, vin_ok, 1'b0, 5'b00000,
                                       1'b0, out_rst_unknown);

  // clk and rst_n unknown at start, clk left unknown
  logic       clk_clk_unknown;
  logic       rst_n_clk_unknown;
  logic [8:0] out_clk_unknown;
  ldo_cal_reset_case case_clk_unknown (clk_clk_unknown, rst_n_clk_unknown, cmp, vin_ok, 1'b0, 5'b00000,
                                       1'b0, out_clk_unknown);

  // rst_n low from time zero, so the reset is never seen as an edge
  logic       clk_from_start = 1'b0;
  logic       rst_n_from_start = 1'b0;
  logic [8:0] out_from_start;
  ldo_cal_reset_case case_from_start (clk_from_start, rst_n_from_start, cmp, vin_ok, 1'b0, 5'b00000,
                                      1'b0, out_from_start);

  // a search clocked with the flag unknown, then rst_n asserted
  logic       clk_flag_unknown = 1'b0;
  logic       rst_n_flag_unknown = 1'b0;
  logic [8:0] out_flag_unknown;
  ldo_cal_reset_case case_flag_unknown (clk_flag_unknown, rst_n_flag_unknown, cmp, vin_ok, 1'b0,
                                        5'b00000, 1'b0, out_flag_unknown);

  // override and low-power inputs high from the start, unknown flag, rst_n asserted
  logic       clk_inputs_high = 1'b0;
  logic       rst_n_inputs_high = 1'b1;
  logic [8:0] out_inputs_high;
  ldo_cal_reset_case case_inputs_high (clk_inputs_high, rst_n_inputs_high, cmp, vin_ok, 1'b1, 5'b01101,
                                       1'b1, out_inputs_high);

  // a search to done, the override and the low-power mode switched while the
  // clock runs, then rst_n asserted inside the mode with the override released
  logic       clk_mode = 1'b0;
  logic       rst_n_mode = 1'b0;
  logic       test_en_mode = 1'b0;
  logic [4:0] test_code_mode = 5'b00000;
  logic       lp_en_mode = 1'b0;
  logic [8:0] out_mode;
  logic       ea_sleep_seen = 1'b0;
  ldo_cal_reset_case case_mode (clk_mode, rst_n_mode, 1'b0, 1'b1, test_en_mode, test_code_mode, lp_en_mode,
                                out_mode);

  always @(posedge out_mode[0]) ea_sleep_seen = 1'b1;

  function automatic int count_unknown(input string label, input logic [8:0] outputs);
    int unknown = 0;

    for (int index = 0; index < 9; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    $display("%s: trim %b, cmp_clk %b, done %b, hold %b, ea_sleep %b, %0d unknown", label, outputs[8:4],
             outputs[3], outputs[2], outputs[1], outputs[0], unknown);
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

    unknown_outputs += count_unknown("rst_n high at start", out_high);
    unknown_outputs += count_unknown("rst_n unknown at start", out_rst_unknown);
    unknown_outputs += count_unknown("clk and rst_n unknown at start", out_clk_unknown);
    unknown_outputs += count_unknown("vin_ok unknown during a search", out_flag_unknown);
    unknown_outputs += count_unknown("test_en, test_code 01101 and lp_en high from the start", out_inputs_high);
    unknown_outputs += count_unknown(
        $sformatf("reset in the low-power mode after done, ea_sleep seen high %b", ea_sleep_seen), out_mode);
    unknown_from_start = count_unknown("rst_n low from time zero", out_from_start);

    clk_from_start = 1'b1;
    #1000;
    void'(count_unknown("rst_n low from time zero, after one clock edge", out_from_start));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_outputs_reset_from_start = %0d", unknown_from_start);
    $finish;
  end

endmodule
