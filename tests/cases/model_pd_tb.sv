// model_pd_tb: the real-number model on its own defaults (no coefficient file), for
// tests/test_model_sv.py: power-down and wake through the pole, and range 2's divider.
//
// Code 163, 100 uA drawn, TEST high, VREF 1.5 V (below VOUT on), VCM 1.0 V, 27 C, VDDA 3.3 V.
// Prints, as `name = value`:
//   pd_vout_v, pd_cmp         PD high from the start, 5 us on
//   tau_ns                    the pole, as the model takes it
//   wake_frac                 (VOUT - VCM) / (target - VCM) one tau after PD falls
//   on_vout_v, on_cmp         20 tau and the comparator's delay after PD falls
//   park_vout_v, park_cmp     1 ns and 1 us after PD rises again
//   k_div                     the divider alone at 100 uA (range 2)
//   zt1_ohm, zt2_ohm          the chord at code 163 in range 1 and in range 2
// +pd_x leaves PD unknown throughout (the model then runs as powered): on_vout_v and on_cmp only.
`timescale 1ns / 1ps
module model_pd_tb;
  localparam real VCM = 1.0;
  real iin = 100e-6;
  real vout;
  logic cmp, pd, range = 1'b0;
  alnorm_tia_model tia (.iin_a(iin), .vcm_v(VCM), .vref_v(1.5), .temp_c(27.0), .vdda_v(3.3),
                        .code(8'd163), .test(1'b1), .range(range), .pd(pd), .vout_v(vout),
                        .cmp(cmp));

  initial begin
    real target, tau;
    if ($test$plusargs("pd_x")) begin
      pd = 1'bx;
      #5000;
      $display("on_vout_v = %.12g", vout);
      $display("on_cmp = %0d", cmp === 1'b1);
      $finish;
    end
    pd = 1'b1;
    #5000;
    $display("pd_vout_v = %.12g", vout);
    $display("pd_cmp = %0d", cmp === 1'b1);
    target = tia.vout_at(163, iin);
    pd = 1'b0;
    #0.001;
    tau = tia.tau_ns;
    $display("tau_ns = %.12g", tau);
    #(tau);
    $display("wake_frac = %.12g", (vout - VCM) / (target - VCM));
    #(20 * tau + tia.t_cmp_s * 1e9 + 1);
    $display("on_vout_v = %.12g", vout);
    $display("on_cmp = %0d", cmp === 1'b1);
    pd = 1'b1;
    #1;
    $display("park_vout_v = %.12g", vout);
    #1000;
    $display("park_cmp = %0d", cmp === 1'b1);
    range = 1'b1;
    #1;
    $display("k_div = %.12g", tia.divider(100e-6, 27.0, 3.3, VCM));
    range = 1'b0;
    #1 $display("zt1_ohm = %.12g", tia.zt_at(163, 100e-6));
    range = 1'b1;
    #1 $display("zt2_ohm = %.12g", tia.zt_at(163, 100e-6));
    $finish;
  end
endmodule
