// model_r_tb: the real-number model's matrix and chord at given points, for tests/test_model_sv.py
//
// +coef=FILE loads the model's coefficients; +points=FILE holds "CODE TEMP" or "CODE TEMP RANGE"
// (0 or 1, default 0) a line. For each point it prints the matrix alone at 100 uA with A at 1.0 V
// and VDDA 3.3 V (r_ohm), and in that range the normal-mode chord at VCM 1.0 V (zt_ohm), the dark
// VOUT (vout0_v) with S's noise gain there (g_noise), and the divider alone at 100 uA (k_div).
`timescale 1ns / 1ps
module model_r_tb;
  real temp = 27.0;
  real vout;
  logic cmp;
  logic range = 1'b0;
  alnorm_tia_model tia (.iin_a(0.0), .vcm_v(1.0), .vref_v(2.0), .temp_c(temp), .vdda_v(3.3),
                        .code(8'd0), .test(1'b0), .range(range), .pd(1'b0), .vout_v(vout),
                        .cmp(cmp));

  initial begin
    string coef_path, points_path, line;
    int fd, code, rng, got;
    real t;
    if (!$value$plusargs("coef=%s", coef_path)) $fatal(1, "model_r_tb: no +coef=FILE");
    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "model_r_tb: no +points=FILE");
    tia.load(coef_path);
    fd = $fopen(points_path, "r");
    if (fd == 0) $fatal(1, "model_r_tb: cannot open %s", points_path);
    while ($fgets(line, fd) != 0) begin
      rng = 0;
      got = $sscanf(line, "%d %f %d", code, t, rng);
      if (got < 2 || (rng != 0 && rng != 1)) $fatal(1, "model_r_tb: not a point: %s", line);
      temp = t;
      range = rng[0];
      #1;
      $display("r_ohm = %.12g", tia.r_matrix(code[7:0], 100e-6, t, 3.3, 1.0));
      $display("zt_ohm = %.12g", (tia.vout_at(code, 100e-6) - tia.vout_at(code, 0.0)) / 100e-6);
      $display("vout0_v = %.12g", tia.vout_at(code, 0.0));
      $display("g_noise = %.12g", tia.g_noise);
      $display("k_div = %.12g", tia.divider(100e-6, t, 3.3, 1.0));
    end
    $fclose(fd);
    $finish;
  end
endmodule
