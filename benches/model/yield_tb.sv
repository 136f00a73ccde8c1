// model yield bench: alnorm_ctrl's search on many dies of the real-number model
//
// +coef=FILE  coefficients of one corner (benches/model_bench.py's fit)
// +dies=FILE  one die a line: "SCALE_RHIGH SCALE_RSIL VOS_OPAMP_V VOS_CMP_V TEMP_C"
// +vdda=V     the supply
// For each die: the search at 27 C, as the specification trims (100 uA, VREF = VCM + 1.0 V), the
// reference code (the largest code whose VOUT at 100 uA exceeds VREF plus the comparator's offset),
// and the normal-mode chord at the fused code at the die's operating temperature and its extremes
// over -40..125 C, in range 1 and then in range 2 (the same fused code: one trim serves both).
// A die's line: "die N CODE REF ZT ZT_MIN ZT_MAX ZT2 ZT2_MIN ZT2_MAX" (Ohm).
`timescale 1ns / 1ps
module yield_tb;
  `include "tia_harness.svh"
  localparam real T_TRIM = 27.0;  // C, the tester's temperature (specification: the code found at 27 C)

  function automatic real chord(input int c);
    return (tia.vout_at(c, I_TEST) - tia.vout_at(c, 0.0)) / I_TEST;
  endfunction

  // The chord at code c in range r at the die's temperature t_die, and its extremes over -40..125 C
  // in 5 C steps; leaves range 1 and t_die set.
  task automatic chords(input int c, input logic r, input real t_die, output real zt, output real zt_min,
                        output real zt_max);
    range = r;
    temp = t_die;
    #1;
    zt = chord(c);
    zt_min = zt;
    zt_max = zt;
    for (int k = 0; k <= 33; k++) begin
      temp = -40.0 + 5.0 * k;
      #1;
      if (chord(c) < zt_min) zt_min = chord(c);
      if (chord(c) > zt_max) zt_max = chord(c);
    end
    range = 1'b0;
    temp = t_die;
    #1;
  endtask

  // The largest code whose VOUT at 100 uA exceeds VREF + the comparator's offset; -1 if none.
  function automatic int reference_code();
    for (int c = 255; c >= 0; c--)
      if (tia.vout_at(c, I_TEST) > vref + tia.vos_cmp_v) return c;
    return -1;
  endfunction

  initial begin
    string coef_path, dies_path, line;
    real scale_h, scale_s, vos_op, vos_cmp, t_die, zt, zt_min, zt_max, zt2, zt2_min, zt2_max;
    int fd, die, clocks, ref_code;
    if (!$value$plusargs("coef=%s", coef_path)) $fatal(1, "yield_tb: no +coef=FILE");
    if (!$value$plusargs("dies=%s", dies_path)) $fatal(1, "yield_tb: no +dies=FILE");
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "yield_tb: no +vdda=V");
    tia.load(coef_path);
    fd = $fopen(dies_path, "r");
    if (fd == 0) $fatal(1, "yield_tb: cannot open %s", dies_path);
    die = 0;
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%f %f %f %f %f", scale_h, scale_s, vos_op, vos_cmp, t_die) != 5)
        $fatal(1, "yield_tb: %s: not a die: %s", dies_path, line);

      // Set the die, reset the logic over two clocks.
      tia.res_scale_rhigh = scale_h;
      tia.res_scale_rsil = scale_s;
      tia.vos_opamp_v = vos_op;
      tia.vos_cmp_v = vos_cmp;
      temp = T_TRIM;
      range = 1'b0;
      test = 1'b0;
      iin = 0.0;
      @(negedge clk) rst_n = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;

      // Search: 100 uA and VREF = VCM + 1.0 V from the tester, then TEST.
      vref = vcm + 1.0;
      iin = I_TEST;
      @(negedge clk) test = 1'b1;
      clocks = 0;
      while (done !== 1'b1 && clocks < MAX_CLOCKS) begin
        @(posedge clk);
        clocks++;
      end
      if (done !== 1'b1) $fatal(1, "yield_tb: die %0d: no done after %0d clocks", die, MAX_CLOCKS);
      ref_code = reference_code();

      // Fuse, normal mode: the chord at the die's temperature, then over -40..125 C, in each range.
      @(negedge clk) test = 1'b0;
      iin = 0.0;
      trim_in = code_out;
      chords(code_out, 1'b0, t_die, zt, zt_min, zt_max);
      chords(code_out, 1'b1, t_die, zt2, zt2_min, zt2_max);
      $display("die %0d %0d %0d %.9g %.9g %.9g %.9g %.9g %.9g", die, code_out, ref_code, zt, zt_min, zt_max,
               zt2, zt2_min, zt2_max);
      die++;
    end
    $fclose(fd);
    $display("dies = %0d", die);
    $finish;
  end
endmodule
