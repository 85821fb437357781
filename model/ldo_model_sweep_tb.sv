`timescale 1ns / 1ps

// ldo_model over its fitted parameters
module ldo_model_sweep_tb;

  localparam real CLOCK_HALF_NS = 15259.0;
  localparam real RLOAD = 60.0e3;
  localparam real VBOOT = 0.6;
  localparam real HOLD_NS = 300000.0;
  localparam real RESET_NS = 100000.0;
  localparam real END_NS = 700000.0;
  localparam real WINDOW_NS = 100000.0;
  localparam real SAMPLE_NS = 100.0;
  localparam real TIMEOUT_NS = 2.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b1;
  logic [4:0] test_code = '0;
  logic       cmp;
  logic       cmp_clk;
  logic       done;
  logic       hold;
  logic [4:0] trim;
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
      .trim     (trim),
      .cmp_clk  (cmp_clk),
      .done     (done),
      .test_en  (test_en),
      .test_code(test_code),
      .lp_en    (1'b0),
      .hold     (hold),
      .ea_sleep ()
  );

  ldo_model model (
      .trim   (trim),
      .done   (hold),
      .cmp_clk(cmp_clk),
      .vboot  (vboot),
      .iload  (iload),
      .cmp    (cmp),
      .vout   (vout),
      .fb     (fb),
      .iq     (iq)
  );

  always @(vout) iload = vout / RLOAD;

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #(CLOCK_HALF_NS);
      clk = 1'b0;
      #(CLOCK_HALF_NS);
    end
  end

  task automatic mean_vout(output real level);
    real sum = 0.0;
    repeat ($rtoi(WINDOW_NS / SAMPLE_NS)) begin
      #(SAMPLE_NS);
      sum += vout;
    end
    level = sum / $rtoi(WINDOW_NS / SAMPLE_NS);
  endtask

  initial begin
    string path;
    int fd, index, status;
    real offset, level;

    // trim transfer through the tester's override, with rst_n held low
    for (int code = 0; code < 32; code++) begin
      test_code = 5'(code);
      #(HOLD_NS - WINDOW_NS);
      mean_vout(level);
      $display("transfer %0d %.6f", code, level);
    end

    // offset spread, each a whole search from reset
    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "ldo_model_sweep_tb: no +offsets=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_model_sweep_tb: cannot open %s", path);
    test_en = 1'b0;
    index = 0;
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%f\n", offset);
      if (status != 1) $fatal(1, "ldo_model_sweep_tb: bad offset line %0d in %s", index + 1, path);
      model.offset = offset;
      vboot = VBOOT;
      rst_n = 1'b0;
      #(RESET_NS);
      rst_n = 1'b1;
      fork
        @(posedge done);
        begin
          #(TIMEOUT_NS);
          $fatal(1, "ldo_model_sweep_tb: done never rises for offset %0d", index);
        end
      join_any
      disable fork;
      #(20000.0);
      vboot = 0.0;
      #(END_NS - 20000.0 - WINDOW_NS);
      mean_vout(level);
      if ($isunknown(trim)) $fatal(1, "ldo_model_sweep_tb: unknown code for offset %0d", index);
      $display("spread %0d %.6e %0d %.6f", index, offset, trim, level);
      index++;
    end
    $fclose(fd);
    $display("offsets = %0d", index);
    $finish;
  end

endmodule
