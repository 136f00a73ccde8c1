// alnorm_tia_model: real-number model of the Alnorm TIA and its comparator
//
//   VOUT = VCM + Vos g + I k Zt1,  Zt1 = R(code, T, k I) A0 / (A0 + g), reached through one pole tau = Zt1 Cf
//     range 1 (RANGE = 0): k = 1, g = 1 (the photodiode is a current source on S)
//     range 2 (RANGE = 1): k = R_a' / (R_a' + R_b'), g = 1 + R / (R_a' + R_b'): the divider's
//     Norton equivalent on S is k I with R_a' + R_b' to VCM, so S's noise gain rises to g
//     R_a' = R_a(T) + R_TGa, R_b' = R_b(T) + R_TGc, each R like a matrix element, each TG like the matrix's
//   R(code, T) = R_FIX + R_L || R_chain,  R_chain = sum_k (bit k ? R_Nk || (R_Pk + R_TGk) : R_Nk)
//   R_X(T) = s_h R_Xh (1 + a_h dT + b_h dT^2) + s_s R_Xs (1 + a_s dT + b_s dT^2),  dT = T - 27 C
//   R_TGk = 1 / (Wn_k gn(V_k - (VDDA - VDDA_fit), T) + Wp_k gp(V_k, T)),  V_k its node voltage
//   CMP = 1 while VOUT > VREF + Vos_cmp, t_cmp after the crossing; 0 while TEST is low or PD high
//   PD high: VOUT parked at VCM at once (the top's switches); PD low: VOUT leaves VCM through the pole
//   Read mode needs no port of its own: the comparator is on with TEST, the code is what the logic drives
`timescale 1ns / 1ps
module alnorm_tia_model (
  input  real        iin_a,   // current drawn out of IIN (photodiode, or the tester's sink through ITEST in test mode), A; VOUT rises with it
  input  real        vcm_v,   // VCM, V
  input  real        vref_v,  // VREF, V
  input  real        temp_c,  // die temperature, C
  input  real        vdda_v,  // VDDA, V
  input  logic [7:0] code,    // D7..D0 (bit set = TG on = lower resistance)
  input  logic       test,    // TEST: comparator enabled
  input  logic       range,   // RANGE: 0 range 1 (10 kOhm), 1 range 2 (the divider: 2.5 kOhm)
  input  logic       pd,      // PD: 1 powered down (VOUT at VCM, comparator off); 0, x or z on
  output real        vout_v,  // VOUT, V
  output logic       cmp      // CMP at VDDD: 1 while VOUT > VREF + comparator offset; 0 when test = 0 or pd = 1 (unpowered)
);
  localparam int NV = 16;                       // TG node voltages 1.0, 1.1 .. 2.5 V
  localparam int NT = 5;                        // TG table temperatures
  localparam real V_TG0 = 1.0, DV_TG = 0.1;
  localparam int G0 = 63 + NT;                  // first TG conductance in the coefficient list
  localparam int DIV0 = G0 + 2 * NT * NV;       // first divider coefficient
  localparam int NCOEF = DIV0 + 8;
  localparam real SETTLED_V = 1e-7;             // the pole stops stepping within this of its target
  localparam real VOUT_FLOOR_V = 0.1;           // output stage's lowest level

  // Die knobs, set by a bench after load(): resistor spread of each material and the offsets
  real res_scale_rhigh = 1.0, res_scale_rsil = 1.0;
  real vos_opamp_v = -0.0099e-3;
  real vos_cmp_v = -0.006e-3;

  // Defaults: the typical corner as the model bench fits it (benches/model_bench.py at tt, matrix and
  // op-amp extracted). load() replaces every coefficient with the fit of the corner it names.

  // materials: a in 1/K, b in 1/K^2 about 27 C
  real a_rhigh = -2.300015e-3, b_rhigh = 2.09992e-6;
  real a_rsil = 3.099987e-3, b_rsil = 0.2997828e-6;

  // composites at 27 C: rhigh and rsil parts, Ohm, heads included
  real rhigh_fix = 174.4709, rsil_fix = 125.5586;
  real rhigh_l = 55229.3, rsil_l = 39735.28;
  real rhigh_n [0:7] = '{246.5093, 271.4862, 448.6381, 654.4176, 880.35, 1008.002, 2526.957, 2842.293};
  real rsil_n  [0:7] = '{177.2508, 195.2894, 322.6363, 469.9573, 632.3046, 724.9209, 1814.641, 2045.997};
  real rhigh_p [0:7] = '{3289.899, 1956.527, 2589.701, 2599.72, 2100.875, 957.902, 3638.988, 1039.229};
  real rsil_p  [0:7] = '{2364.897, 1407.373, 1858.875, 1872.471, 1508.874, 689.0616, 2616.495, 747.081};

  // TGs: effective widths (um) and conductance per um (S/um) at node voltage 1.0 + 0.1 j (columns),
  // temperature tg_t[i] (rows), nmos gate at tg_vdda_v
  real wn [0:7] = '{4.2216, 14.106, 9.7924, 12.919, 23.587, 54.78, 21.425, 23.102};
  real wp [0:7] = '{1.0837, 2.1026, 1.0836, 1.1286, 1.5942, 2.289, 13.456, 50.583};
  real tg_vdda_v = 3.3;
  real tg_t [0:NT-1] = '{-40.0, 0.0, 42.5, 80.0, 125.0};
  real gn [0:NT*NV-1] = '{
    650.7e-6, 613.2e-6, 572.6e-6, 528.6e-6, 481.1e-6, 430.1e-6, 375.6e-6, 317.8e-6, 257.7e-6, 196.5e-6, 136.4e-6, 80.6e-6, 34.44e-6, 7.312e-6, 0.3059e-6, 0.0059e-6,
    552.7e-6, 520.3e-6, 485.5e-6, 448.2e-6, 408.4e-6, 365.9e-6, 320.9e-6, 273.4e-6, 223.9e-6, 173.2e-6, 123.0e-6, 75.4e-6, 34.72e-6, 8.77e-6, 0.6332e-6, 0.0207e-6,
    468.7e-6, 440.6e-6, 410.8e-6, 379.2e-6, 345.7e-6, 310.2e-6, 272.8e-6, 233.7e-6, 193.0e-6, 151.3e-6, 109.6e-6, 69.7e-6, 34.57e-6, 10.39e-6, 1.16e-6, 0.0573e-6,
    408.8e-6, 383.9e-6, 357.7e-6, 330.1e-6, 301.0e-6, 270.4e-6, 238.4e-6, 204.9e-6, 170.3e-6, 134.9e-6, 99.38e-6, 65.06e-6, 34.28e-6, 11.8e-6, 1.802e-6, 0.1208e-6,
    350.7e-6, 329.1e-6, 306.4e-6, 282.7e-6, 257.9e-6, 232.0e-6, 205.0e-6, 177.0e-6, 148.1e-6, 118.6e-6, 89.03e-6, 60.21e-6, 33.88e-6, 13.42e-6, 2.797e-6, 0.261e-6};
  real gp [0:NT*NV-1] = '{
    0.0001e-6, 0.0007e-6, 0.0825e-6, 1.935e-6, 10.41e-6, 22.62e-6, 35.75e-6, 49.09e-6, 62.29e-6, 75.16e-6, 87.61e-6, 99.6e-6, 111.1e-6, 122.2e-6, 132.9e-6, 143.3e-6,
    0.0002e-6, 0.0046e-6, 0.229e-6, 2.871e-6, 11.59e-6, 22.91e-6, 34.95e-6, 47.11e-6, 59.11e-6, 70.79e-6, 82.09e-6, 92.98e-6, 103.5e-6, 113.6e-6, 123.3e-6, 132.8e-6,
    0.0008e-6, 0.0231e-6, 0.5442e-6, 4.227e-6, 12.83e-6, 23.23e-6, 34.17e-6, 45.17e-6, 55.99e-6, 66.53e-6, 76.72e-6, 86.56e-6, 96.06e-6, 105.2e-6, 114.1e-6, 122.7e-6,
    0.0035e-6, 0.0748e-6, 1.016e-6, 5.563e-6, 13.88e-6, 23.52e-6, 33.56e-6, 43.62e-6, 53.5e-6, 63.12e-6, 72.45e-6, 81.47e-6, 90.19e-6, 98.62e-6, 106.8e-6, 114.8e-6,
    0.0167e-6, 0.2313e-6, 1.868e-6, 7.169e-6, 15.05e-6, 23.84e-6, 32.9e-6, 41.94e-6, 50.82e-6, 59.47e-6, 67.88e-6, 76.02e-6, 83.91e-6, 91.57e-6, 99.02e-6, 106.3e-6};

  // op-amp, feedback capacitor, comparator
  real a0 = 4801.5;                 // chord gain over the TIA's swing, V/V (73.6 dB)
  real cf_f = 0.8969e-12;           // Cf: the pole tau = Zt Cf
  real t_cmp_s = 78.7e-9;           // comparator decision, 2 mV overdrive
  real vout_headroom_v = 0.0196;    // output ceiling below VDDA, sourcing 150 uA

  // range 2's divider (ip/divider.spice): R_a's and R_b's rhigh and rsil parts at 27 C (Ohm, heads
  // included) on the matrix's material laws; TG_a's and TG_c's effective widths (um) on its TG tables.
  // Defaults: benches/model_bench.py's fit_divider on benches/model/div_fit.sp run at tt (27 C, mos_tt,
  // res_typ, VDDA 3.3 V; the divider schematic), with the laws and TG tables above: the legs' parts
  // from their unit nodes (R_a 1000.1, R_b 3000.3 Ohm; k = 0.2500 at 27 C, parts within 3.6 ppm of
  // the laws), each nmos width least-squares on the gn table at its mid-drop node (TG conductance
  // within 0.22 %), each pmos at its drawn width (3 x 1 um, 1 um: off near VCM)
  real rhigh_ra = 581.7403, rsil_ra = 418.3742;
  real rhigh_rb = 1745.221, rsil_rb = 1255.123;
  real wn_tga = 54.05772, wp_tga = 3.0;
  real wn_tgc = 18.01924, wp_tgc = 1.0;

  // ---------------------------------------------------------------------------------------------
  // matrix
  //
  // r_matrix() sets the composites and the TG tables' temperature once, then solves the chain.
  // The helpers below share these module variables and are static, for speed in Icarus.

  real rn [0:7], rp [0:7];                      // composites at the temperature being solved
  int tg_i;                                     // TG table rows tg_t[tg_i] .. tg_t[tg_i + 1]
  real tg_ft;                                   // and the share of the way between them

  function real material(input real r27, input real a, input real b, input real t);
    real dt;
    dt = t - 27.0;
    return r27 * (1.0 + a * dt + b * dt * dt);
  endfunction

  function real composite(input real rh27, input real rs27, input real t);
    return res_scale_rhigh * material(rh27, a_rhigh, b_rhigh, t)
         + res_scale_rsil * material(rs27, a_rsil, b_rsil, t);
  endfunction

  // Place temperature t between two rows of the TG tables, held at their ends.
  function void tg_temperature(input real t);
    tg_i = 0;
    while (tg_i < NT - 2 && t > tg_t[tg_i + 1]) tg_i++;
    tg_ft = (t - tg_t[tg_i]) / (tg_t[tg_i + 1] - tg_t[tg_i]);
    if (tg_ft < 0.0) tg_ft = 0.0;
    if (tg_ft > 1.0) tg_ft = 1.0;
  endfunction

  // Interpolate a TG table linearly in node voltage and temperature, held at its edges.
  function real g_per_um(input bit p_side, input real v);
    real x, fx, g_lo, g_hi;
    int j, lo, hi;
    x = (v - V_TG0) / DV_TG;
    if (x < 0.0) x = 0.0;
    if (x > NV - 1) x = NV - 1;
    j = $rtoi(x);
    if (j > NV - 2) j = NV - 2;
    fx = x - j;
    lo = tg_i * NV + j;
    hi = lo + NV;
    if (p_side) begin
      g_lo = gp[lo] + fx * (gp[lo + 1] - gp[lo]);
      g_hi = gp[hi] + fx * (gp[hi + 1] - gp[hi]);
    end else begin
      g_lo = gn[lo] + fx * (gn[lo + 1] - gn[lo]);
      g_hi = gn[hi] + fx * (gn[hi + 1] - gn[hi]);
    end
    return g_lo + tg_ft * (g_hi - g_lo);
  endfunction

  // A TG of widths w_n, w_p at node voltage v. The nmos sees VDDA - V on its gate: a higher VDDA
  // reads its table at a lower node voltage.
  function real r_tg_w(input real w_n, input real w_p, input real v, input real vdda);
    real g;
    g = w_n * g_per_um(1'b0, v - (vdda - tg_vdda_v)) + w_p * g_per_um(1'b1, v);
    return g > 1e-12 ? 1.0 / g : 1e12;
  endfunction

  function real r_tg(input int k, input real v, input real vdda);
    return r_tg_w(wn[k], wp[k], v, vdda);
  endfunction

  // Solve the chain from A (v_a) at chain current i_c; each TG at its low node plus half its drop.
  function real r_chain(input logic [7:0] c, input real vdda, input real v_a, input real i_c);
    real v, r, rt, vt, rs;
    v = v_a;
    r = 0.0;
    for (int k = 0; k < 8; k++) begin
      if (c[k]) begin
        vt = v;
        rt = 0.0;
        for (int n = 0; n < 3; n++) begin
          rt = r_tg(k, vt, vdda);
          vt = v + 0.5 * i_c * rn[k] / (rn[k] + rp[k] + rt) * rt;
        end
        rs = rn[k] * (rp[k] + rt) / (rn[k] + rp[k] + rt);
      end else begin
        rs = rn[k];
      end
      r = r + rs;
      v = v + i_c * rs;
    end
    return r;
  endfunction

  // R_L takes its share of i_a, so the chain's TGs see less current.
  function real r_matrix(input logic [7:0] c, input real i_a, input real t, input real vdda,
                         input real v_a);
    real r_fix, r_l, rc, i_c;
    for (int k = 0; k < 8; k++) begin
      rn[k] = composite(rhigh_n[k], rsil_n[k], t);
      rp[k] = composite(rhigh_p[k], rsil_p[k], t);
    end
    tg_temperature(t);
    r_fix = composite(rhigh_fix, rsil_fix, t);
    r_l = composite(rhigh_l, rsil_l, t);
    i_c = i_a;
    rc = 0.0;
    for (int n = 0; n < 3; n++) begin
      rc = r_chain(c, vdda, v_a, i_c);
      i_c = i_a * r_l / (r_l + rc);
    end
    return r_fix + r_l * rc / (r_l + rc);
  endfunction

  // ---------------------------------------------------------------------------------------------
  // range 2's divider
  //
  // k = R_a' / (R_a' + R_b') at photocurrent i_a; leaves R_a' and R_b' in ra_div and rb_div. Both
  // TGs sit at VCM less half their drop: TG_a carries (1 - k) i_a from VCMB, TG_c k i_a from S.

  real ra_div, rb_div;

  function real divider(input real i_a, input real t, input real vdda, input real v_cm);
    real ra, rb, rtga, rtgc, k;
    ra = composite(rhigh_ra, rsil_ra, t);
    rb = composite(rhigh_rb, rsil_rb, t);
    tg_temperature(t);
    rtga = 0.0;
    rtgc = 0.0;
    k = ra / (ra + rb);
    for (int n = 0; n < 3; n++) begin
      rtga = r_tg_w(wn_tga, wp_tga, v_cm - 0.5 * (1.0 - k) * i_a * rtga, vdda);
      rtgc = r_tg_w(wn_tgc, wp_tgc, v_cm - 0.5 * k * i_a * rtgc, vdda);
      k = (ra + rtga) / (ra + rtga + rb + rtgc);
    end
    ra_div = ra + rtga;
    rb_div = rb + rtgc;
    return k;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // static transfer at the present temperature, VCM, VDDA, range and die

  real k_div = 1.0, g_noise = 1.0;              // k and g of the range, as zt_at last solved them

  function real r_at(input int c, input real i_a);
    return r_matrix(c[7:0], i_a, temp_c, vdda_v, vcm_v + vos_opamp_v);
  endfunction

  // k Zt1 = k R(code, T, k I) A0 / (A0 + g); the matrix carries k i_a
  function real zt_at(input int c, input real i_a);
    real r;
    if (range === 1'b1) begin
      k_div = divider(i_a, temp_c, vdda_v, vcm_v);
      r = r_at(c, k_div * i_a);
      g_noise = 1.0 + r / (ra_div + rb_div);
    end else begin
      k_div = 1.0;
      r = r_at(c, i_a);
      g_noise = 1.0;
    end
    return k_div * r * a0 / (a0 + g_noise);
  endfunction

  function real vout_at(input int c, input real i_a);
    real v, zt;
    zt = zt_at(c, i_a);
    v = vcm_v + vos_opamp_v * g_noise + i_a * zt;
    if (v > vdda_v - vout_headroom_v) v = vdda_v - vout_headroom_v;
    if (v < VOUT_FLOOR_V) v = VOUT_FLOOR_V;
    return v;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // one pole and the comparator

  real target_v = 0.0;
  real tau_ns = 10.0;
  bit settled = 1'b1;
  int loads = 0;
  logic cmp_now;

  initial begin
    vout_v = 0.0;
    cmp = 1'b0;
  end

  // The pole is Zt1 Cf in both ranges: the divider scales the signal, not the feedback. Powered
  // down, VOUT stands at VCM at once; waking, it leaves VCM through the same pole.
  always @(iin_a or vcm_v or temp_c or vdda_v or code or range or pd or res_scale_rhigh
           or res_scale_rsil or vos_opamp_v or loads) begin
    tau_ns = zt_at(code, 0.0) / k_div * cf_f * 1e9;
    if (pd === 1'b1) begin
      target_v = vcm_v;
      vout_v = vcm_v;
      settled = 1'b1;
    end else begin
      target_v = vout_at(code, iin_a);
      settled = 1'b0;
    end
  end

  // Step the pole at a quarter of tau until settled, then rest.
  always begin
    wait (!settled);
    #(tau_ns / 4.0);
    vout_v = target_v + (vout_v - target_v) * $exp(-0.25);
    if (vout_v - target_v < SETTLED_V && target_v - vout_v < SETTLED_V) begin
      vout_v = target_v;
      settled = 1'b1;
    end
  end

  always @(vout_v or vref_v or vos_cmp_v or test or pd)
    cmp_now = (test === 1'b1) && (pd !== 1'b1) && (vout_v > vref_v + vos_cmp_v);
  always @(cmp_now) cmp <= #(t_cmp_s * 1e9) cmp_now;

  // ---------------------------------------------------------------------------------------------
  // coefficient file: one "name value" a line, '#' comments; every coefficient once

  function automatic string coef_name(input int n);
    if (n >= DIV0)
      case (n - DIV0)
        0: return "rhigh_ra";
        1: return "rsil_ra";
        2: return "rhigh_rb";
        3: return "rsil_rb";
        4: return "wn_tga";
        5: return "wp_tga";
        6: return "wn_tgc";
        default: return "wp_tgc";
      endcase
    case (n)
      0: return "a_rhigh";
      1: return "b_rhigh";
      2: return "a_rsil";
      3: return "b_rsil";
      4: return "rhigh_fix";
      5: return "rsil_fix";
      6: return "rhigh_l";
      7: return "rsil_l";
      56: return "tg_vdda_v";
      57: return "a0";
      58: return "vos_opamp_v";
      59: return "vos_cmp_v";
      60: return "cf_f";
      61: return "t_cmp_s";
      62: return "vout_headroom_v";
      default: ;
    endcase
    if (n < 16) return $sformatf("rhigh_n%0d", n - 8);
    if (n < 24) return $sformatf("rsil_n%0d", n - 16);
    if (n < 32) return $sformatf("rhigh_p%0d", n - 24);
    if (n < 40) return $sformatf("rsil_p%0d", n - 32);
    if (n < 48) return $sformatf("wn%0d", n - 40);
    if (n < 56) return $sformatf("wp%0d", n - 48);
    if (n < G0) return $sformatf("tg_t%0d", n - 63);
    if (n < G0 + NT * NV) return $sformatf("gn_t%0d_v%0d", (n - G0) / NV, (n - G0) % NV);
    return $sformatf("gp_t%0d_v%0d", (n - G0 - NT * NV) / NV, (n - G0 - NT * NV) % NV);
  endfunction

  task automatic set_coef(input int n, input real x);
    if (n >= DIV0) begin
      case (n - DIV0)
        0: rhigh_ra = x;
        1: rsil_ra = x;
        2: rhigh_rb = x;
        3: rsil_rb = x;
        4: wn_tga = x;
        5: wp_tga = x;
        6: wn_tgc = x;
        default: wp_tgc = x;
      endcase
      return;
    end
    case (n)
      0: a_rhigh = x;
      1: b_rhigh = x;
      2: a_rsil = x;
      3: b_rsil = x;
      4: rhigh_fix = x;
      5: rsil_fix = x;
      6: rhigh_l = x;
      7: rsil_l = x;
      56: tg_vdda_v = x;
      57: a0 = x;
      58: vos_opamp_v = x;
      59: vos_cmp_v = x;
      60: cf_f = x;
      61: t_cmp_s = x;
      62: vout_headroom_v = x;
      default:
        if (n < 16) rhigh_n[n - 8] = x;
        else if (n < 24) rsil_n[n - 16] = x;
        else if (n < 32) rhigh_p[n - 24] = x;
        else if (n < 40) rsil_p[n - 32] = x;
        else if (n < 48) wn[n - 40] = x;
        else if (n < 56) wp[n - 48] = x;
        else if (n < G0) tg_t[n - 63] = x;
        else if (n < G0 + NT * NV) gn[n - G0] = x;
        else gp[n - G0 - NT * NV] = x;
    endcase
  endtask

  // Check what no fit can give: positive resistances, gain and Cf, rising table temperatures.
  task automatic check_coefs(input string path);
    for (int k = 0; k < 8; k++)
      if (rhigh_n[k] <= 0 || rsil_n[k] <= 0 || rhigh_p[k] <= 0 || rsil_p[k] <= 0 || wn[k] < 0 || wp[k] < 0)
        $fatal(1, "alnorm_tia_model: %s: branch %0d has a resistance or width out of range", path, k);
    if (rhigh_fix <= 0 || rsil_fix <= 0 || rhigh_l <= 0 || rsil_l <= 0)
      $fatal(1, "alnorm_tia_model: %s: R_FIX or R_L not positive", path);
    if (a0 <= 0 || cf_f <= 0 || t_cmp_s < 0 || tg_vdda_v <= 0)
      $fatal(1, "alnorm_tia_model: %s: a0, cf_f, t_cmp_s or tg_vdda_v out of range", path);
    for (int i = 0; i + 1 < NT; i++)
      if (tg_t[i + 1] <= tg_t[i]) $fatal(1, "alnorm_tia_model: %s: tg_t not rising", path);
    if (rhigh_ra <= 0 || rsil_ra <= 0 || rhigh_rb <= 0 || rsil_rb <= 0 || wn_tga <= 0 || wn_tgc <= 0
        || wp_tga < 0 || wp_tgc < 0)
      $fatal(1, "alnorm_tia_model: %s: a divider resistance or TG width out of range", path);
  endtask

  // Load every coefficient from path; a missing, repeated, unknown or unparsed line is fatal.
  task automatic load(input string path);
    string names [0:NCOEF-1];
    bit seen [0:NCOEF-1];
    string line, name, rest;
    real x;
    int fd, got, lineno, n;
    for (n = 0; n < NCOEF; n++) begin
      names[n] = coef_name(n);
      seen[n] = 1'b0;
    end
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "alnorm_tia_model: cannot open coefficient file %s", path);
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      if ($sscanf(line, "%s", name) < 1) continue;
      if (name.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %f %s", name, x, rest);
      if (got != 2) $fatal(1, "alnorm_tia_model: %s:%0d: not 'name value': %s", path, lineno, line);
      for (n = 0; n < NCOEF && names[n] != name; n++);
      if (n == NCOEF) $fatal(1, "alnorm_tia_model: %s:%0d: unknown coefficient %s", path, lineno, name);
      if (seen[n]) $fatal(1, "alnorm_tia_model: %s:%0d: %s given twice", path, lineno, name);
      seen[n] = 1'b1;
      set_coef(n, x);
    end
    $fclose(fd);
    for (n = 0; n < NCOEF; n++)
      if (!seen[n]) $fatal(1, "alnorm_tia_model: %s: no line for %s", path, names[n]);
    check_coefs(path);
    loads++;
  endtask
endmodule
