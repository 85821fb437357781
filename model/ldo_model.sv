`timescale 1ns / 1ps

// every parameter comes from the file named by +ldo_params=FILE
module ldo_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic [4:0] trim,
    input  logic       done,
    input  logic       cmp_clk,
    input  real        vboot,
    input  real        iload,
    output logic       cmp,
    output real        vout,
    output real        fb,
    output real        iq
);

  // fitted parameters
  real fb_search[32];   // closed-loop fb at each code, done low, at iload_fit
  real fb_done[32];     // the same with done high (half-LSB segment in)
  real beta;            // fb / vout
  real rout;            // load regulation, ohm at vout
  real iload_fit;       // load of the fit
  real tau;             // first-order settling of vout, s
  real offset;          // fb - vboot at which cmp trips
  real kick;            // dip of fb at a comparator decision
  real tau_kick;        // recovery of the dip, s
  real iq_search;       // supply current while done is low, bleed included
  real iq_done;         // supply current after done

  real fb_dip;

  function automatic real vout_target();
    return (done ? fb_done[trim] : fb_search[trim]) / beta - rout * (iload - iload_fit);
  endfunction

  assign iq = done ? iq_done : iq_search;

  function automatic int parameter_slot(input string name);
    if (name == "beta") return 0;
    if (name == "rout") return 1;
    if (name == "iload_fit") return 2;
    if (name == "tau") return 3;
    if (name == "offset") return 4;
    if (name == "kick") return 5;
    if (name == "tau_kick") return 6;
    if (name == "iq_search") return 7;
    if (name == "iq_done") return 8;
    return -1;
  endfunction

  // parameter file
  initial begin
    string path, line, name;
    int fd, index, slot;
    logic [8:0] seen;
    real value;

    if (!$value$plusargs("ldo_params=%s", path)) $fatal(1, "ldo_model: no +ldo_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_model: cannot open %s", path);

    seen = '0;
    for (int code = 0; code < 32; code++) begin
      fb_search[code] = -1.0;
      fb_done[code] = -1.0;
    end

    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if (name == "fb_search" || name == "fb_done") begin
        if ($sscanf(line, "%s %d %f", name, index, value) != 3 || index < 0 || index > 31)
          $fatal(1, "ldo_model: bad table line '%s'", line);
        if ((name == "fb_search" ? fb_search[index] : fb_done[index]) > 0.0)
          $fatal(1, "ldo_model: %s %0d given twice", name, index);
        if (name == "fb_search") fb_search[index] = value;
        else fb_done[index] = value;
      end else begin
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "ldo_model: bad line '%s'", line);
        slot = parameter_slot(name);
        if (slot < 0) $fatal(1, "ldo_model: unknown parameter %s", name);
        if (seen[slot]) $fatal(1, "ldo_model: %s given twice", name);
        case (slot)
          0: beta = value;
          1: rout = value;
          2: iload_fit = value;
          3: tau = value;
          4: offset = value;
          5: kick = value;
          6: tau_kick = value;
          7: iq_search = value;
          8: iq_done = value;
        endcase
        seen[slot] = 1'b1;
      end
    end
    $fclose(fd);

    if (seen != '1) $fatal(1, "ldo_model: parameters missing from %s (found %b)", path, seen);
    for (int code = 0; code < 32; code++)
      if (fb_search[code] <= 0.0 || fb_done[code] <= 0.0)
        $fatal(1, "ldo_model: code %0d missing from %s", code, path);
    if (beta <= 0.0 || tau <= 0.0 || tau_kick <= 0.0) $fatal(1, "ldo_model: beta, tau and tau_kick must be positive");
  end

  // loop settling and the comparator's kick, in fixed steps from vout = 0
  initial begin
    vout = 0.0;
    fb_dip = 0.0;
    fb = 0.0;
    #0;
    forever begin
      #(STEP_NS);
      vout = vout_target() + (vout - vout_target()) * $exp(-STEP_NS * 1e-9 / tau);
      fb_dip = fb_dip * $exp(-STEP_NS * 1e-9 / tau_kick);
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
