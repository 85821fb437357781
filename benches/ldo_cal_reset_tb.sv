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

  ldo_cal cal_high (
      .clk    (clk_high),
      .rst_n  (rst_n_high),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim_high),
      .cmp_clk(cmp_clk_high),
      .done   (done_high),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  // rst_n unknown at start
  logic       clk_rst_unknown = 1'b0;
  logic       rst_n_rst_unknown;
  logic [4:0] trim_rst_unknown;
  logic       cmp_clk_rst_unknown;
  logic       done_rst_unknown;

  ldo_cal cal_rst_unknown (
      .clk    (clk_rst_unknown),
      .rst_n  (rst_n_rst_unknown),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim_rst_unknown),
      .cmp_clk(cmp_clk_rst_unknown),
      .done   (done_rst_unknown),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  // clk and rst_n unknown at start, clk left unknown
  logic       clk_clk_unknown;
  logic       rst_n_clk_unknown;
  logic [4:0] trim_clk_unknown;
  logic       cmp_clk_clk_unknown;
  logic       done_clk_unknown;

  ldo_cal cal_clk_unknown (
      .clk    (clk_clk_unknown),
      .rst_n  (rst_n_clk_unknown),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim_clk_unknown),
      .cmp_clk(cmp_clk_clk_unknown),
      .done   (done_clk_unknown),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  // rst_n low from time zero, so the reset is never seen as an edge
  logic       clk_from_start = 1'b0;
  logic       rst_n_from_start = 1'b0;
  logic [4:0] trim_from_start;
  logic       cmp_clk_from_start;
  logic       done_from_start;

  ldo_cal cal_from_start (
      .clk    (clk_from_start),
      .rst_n  (rst_n_from_start),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim_from_start),
      .cmp_clk(cmp_clk_from_start),
      .done   (done_from_start),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  // a search clocked with the flag unknown, then rst_n asserted
  logic       clk_flag_unknown = 1'b0;
  logic       rst_n_flag_unknown = 1'b0;
  logic [4:0] trim_flag_unknown;
  logic       cmp_clk_flag_unknown;
  logic       done_flag_unknown;

  ldo_cal cal_flag_unknown (
      .clk    (clk_flag_unknown),
      .rst_n  (rst_n_flag_unknown),
      .cmp    (cmp),
      .vin_ok (vin_ok),
      .trim   (trim_flag_unknown),
      .cmp_clk(cmp_clk_flag_unknown),
      .done   (done_flag_unknown),
      .test_en  (1'b0),
      .test_code(5'b00000),
      .lp_en    (1'b0),
      .hold     (),
      .ea_sleep ()
  );

  function automatic int count_unknown(input string label, input logic [4:0] trim,
                                       input logic cmp_clk, input logic done);
    logic [6:0] outputs;
    int unknown = 0;

    outputs = {trim, cmp_clk, done};
    for (int index = 0; index < 7; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    $display("%s: trim %b, cmp_clk %b, done %b, %0d unknown", label, trim, cmp_clk, done, unknown);
    return unknown;
  endfunction

  int unknown_outputs = 0;
  int unknown_from_start = 0;

  initial begin
    #100;
    clk_flag_unknown = 1'b1;
    #100;
    clk_flag_unknown = 1'b0;
    rst_n_flag_unknown = 1'b1;
    repeat (4) begin
      #100;
      clk_flag_unknown = 1'b1;
      #100;
      clk_flag_unknown = 1'b0;
    end
    #100;
    rst_n_high = 1'b0;
    rst_n_rst_unknown = 1'b0;
    rst_n_clk_unknown = 1'b0;
    rst_n_flag_unknown = 1'b0;
    #1000;

    unknown_outputs += count_unknown("rst_n high at start", trim_high, cmp_clk_high, done_high);
    unknown_outputs += count_unknown("rst_n unknown at start", trim_rst_unknown, cmp_clk_rst_unknown,
                                     done_rst_unknown);
    unknown_outputs += count_unknown("clk and rst_n unknown at start", trim_clk_unknown,
                                     cmp_clk_clk_unknown, done_clk_unknown);
    unknown_outputs += count_unknown("vin_ok unknown during a search", trim_flag_unknown,
                                     cmp_clk_flag_unknown, done_flag_unknown);
    unknown_from_start = count_unknown("rst_n low from time zero", trim_from_start,
                                       cmp_clk_from_start, done_from_start);

    clk_from_start = 1'b1;
    #1000;
    void'(count_unknown("rst_n low from time zero, after one clock edge", trim_from_start,
                        cmp_clk_from_start, done_from_start));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_outputs_reset_from_start = %0d", unknown_from_start);
    $finish;
  end

endmodule
