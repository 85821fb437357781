`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the most significant bit
module ldo_cal_cosim (
    input  wire  [10:0] from_spice,
    output logic [8:0]  to_spice
);

  ldo_cal cal (
      .clk      (from_spice[10]),
      .rst_n    (from_spice[9]),
      .cmp      (from_spice[8]),
      .vin_ok   (from_spice[7]),
      .test_en  (from_spice[6]),
      .test_code(from_spice[5:1]),
      .lp_en    (from_spice[0]),
      .trim     (to_spice[8:4]),
      .cmp_clk  (to_spice[3]),
      .done     (to_spice[2]),
      .hold     (to_spice[1]),
      .ea_sleep (to_spice[0])
  );

endmodule
