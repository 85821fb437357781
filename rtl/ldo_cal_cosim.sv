`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the most significant bit
module ldo_cal_cosim (
    input  wire  [3:0] from_spice,
    output logic [6:0] to_spice
);

  ldo_cal cal (
      .clk    (from_spice[3]),
      .rst_n  (from_spice[2]),
      .cmp    (from_spice[1]),
      .vin_ok (from_spice[0]),
      .trim   (to_spice[6:2]),
      .cmp_clk(to_spice[1]),
      .done   (to_spice[0])
  );

endmodule
