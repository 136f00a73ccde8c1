// model search bench: alnorm_ctrl's search around the real-number model, then its chords
//
// +coef=FILE   coefficients written by benches/model_bench.py (alnorm_tia_model.load)
// +points=FILE one point a line: "zt CODE TEMP" prints the model's normal-mode chord at that code
//              and temperature in range 1, "zt2 CODE TEMP" in range 2; "r CODE TEMP VA" prints the
//              matrix alone at 100 uA with A at VA; "k TEMP" the divider alone at 100 uA, VCM 1.0 V
// +temp=T +vdda=V  the corner's temperature (C) and supply (V)
`timescale 1ns / 1ps
module search_tb;
  `include "tia_harness.svh"

  // Take the normal-mode chord (VOUT(100 uA) - VOUT(0)) / 100 uA at code c and temperature t in
  // range r (0: range 1, 1: range 2), then return to range 1.
  task automatic chord(input int c, input real t, input logic r, output real zt);
    temp = t;
    range = r;
    #1;
    zt = (tia.vout_at(c, I_TEST) - tia.vout_at(c, 0.0)) / I_TEST;
    range = 1'b0;
    #1;
  endtask

  initial begin
    string coef_path, points_path, line, kind, rest;
    real t_corner, zt, va;
    int fd, c, got, clocks;
    if (!$value$plusargs("coef=%s", coef_path)) $fatal(1, "search_tb: no +coef=FILE");
    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "search_tb: no +points=FILE");
    if (!$value$plusargs("temp=%f", t_corner)) $fatal(1, "search_tb: no +temp=T");
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "search_tb: no +vdda=V");
    temp = t_corner;
    tia.load(coef_path);

    // Reset with an edge, over two clocks, then the search: the tester forces 100 uA and
    // VREF = VCM + 1.0 V, then raises TEST.
    #10 rst_n = 1'b0;
    #2300 rst_n = 1'b1;
    vref = vcm + 1.0;
    iin = I_TEST;
    @(negedge clk) test = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < MAX_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "search_tb: no done after %0d clocks", MAX_CLOCKS);
    $display("code = %0d", code_out);
    $display("search_clocks = %0d", clocks);

    // Fuse the code and leave test mode: normal mode, dark.
    @(negedge clk) test = 1'b0;
    iin = 0.0;
    trim_in = code_out;
    #1;
    if (code !== code_out) $fatal(1, "search_tb: normal mode does not take the fused code");
    chord(code_out, t_corner, 1'b0, zt);
    $display("zt_model_ohm = %.12g", zt);

    // Points asked for by the script, in its order.
    fd = $fopen(points_path, "r");
    if (fd == 0) $fatal(1, "search_tb: cannot open %s", points_path);
    while ($fgets(line, fd) != 0) begin
      got = $sscanf(line, "%s %d %f %f", kind, c, temp, va);
      if (kind == "zt" && got == 3) begin
        chord(c, temp, 1'b0, zt);
        $display("zt_point_ohm = %.12g", zt);
      end else if (kind == "zt2" && got == 3) begin
        chord(c, temp, 1'b1, zt);
        $display("zt2_point_ohm = %.12g", zt);
      end else if (kind == "k" && $sscanf(line, "%s %f %s", kind, temp, rest) == 2) begin
        $display("k_point = %.12g", tia.divider(I_TEST, temp, vdda, vcm));
      end else if (kind == "r" && got == 4) begin
        $display("r_point_ohm = %.12g", tia.r_matrix(c[7:0], I_TEST, temp, vdda, va));
      end else begin
        $fatal(1, "search_tb: %s: not a point: %s", points_path, line);
      end
    end
    $fclose(fd);
    $finish;
  end
endmodule
