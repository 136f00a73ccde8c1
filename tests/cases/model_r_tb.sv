// model_r_tb: the real-number model's matrix and chord at given points, for tests/test_model_sv.py
//
// +coef=FILE loads the model's coefficients; +points=FILE holds "CODE TEMP" a line. For each point
// it prints the matrix alone at 100 uA with A at 1.0 V and VDDA 3.3 V (r_ohm), and the normal-mode
// chord at VCM 1.0 V (zt_ohm) and the dark VOUT (vout0_v) at that temperature.
`timescale 1ns / 1ps
module model_r_tb;
  real temp = 27.0;
  real vout;
  logic cmp;
  alnorm_tia_model tia (.iin_a(0.0), .vcm_v(1.0), .vref_v(2.0), .temp_c(temp), .vdda_v(3.3),
                        .code(8'd0), .test(1'b0), .vout_v(vout), .cmp(cmp));

  initial begin
    string coef_path, points_path, line;
    int fd, code;
    real t;
    if (!$value$plusargs("coef=%s", coef_path)) $fatal(1, "model_r_tb: no +coef=FILE");
    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "model_r_tb: no +points=FILE");
    tia.load(coef_path);
    fd = $fopen(points_path, "r");
    if (fd == 0) $fatal(1, "model_r_tb: cannot open %s", points_path);
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%d %f", code, t) != 2) $fatal(1, "model_r_tb: not a point: %s", line);
      temp = t;
      #1;
      $display("r_ohm = %.12g", tia.r_matrix(code[7:0], 100e-6, t, 3.3, 1.0));
      $display("zt_ohm = %.12g", (tia.vout_at(code, 100e-6) - tia.vout_at(code, 0.0)) / 100e-6);
      $display("vout0_v = %.12g", tia.vout_at(code, 0.0));
    end
    $fclose(fd);
    $finish;
  end
endmodule
