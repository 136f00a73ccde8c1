matrix_rmc: the kit's local variation of one rhigh or rsil resistor against its area (mismatch check)
* Run with mismatch samples (signoff sim CONFIG mrmc --corner tt --samples 10). Each size is 8
* separate instances (each its own draw), held at 0.1 V, one .op. Printed per size: r_* the mean of
* the 8 (Ohm), rel_sd_* their relative spread (%), r0_* the first instance, ri_S_I every instance.
* Against the kit's card (resistors_mod_mismatch.lib, r3_cmc): sigma(rsh)/rsh = smm_rsh/sqrt(W L),
* 5 %um rhigh, 1.2 %um rsil, plus smm_w = smm_l = 0.01 um^1.5 on W and L; and the mean over the
* samples against --samples 0 (the card draws nsmm_* as gauss(1, 1, 1), mean 1: each instance moves
* by +1 sigma). Sizes: rhigh 2x4, 4x16, 10x40, 20x50 um; rsil 0.5x100, 2x100 um.
.param vt=0.1
V0_0 n0_0 0 {vt}
XR0_0 n0_0 0 0 rhigh w=2u l=4u b=0
V0_1 n0_1 0 {vt}
XR0_1 n0_1 0 0 rhigh w=2u l=4u b=0
V0_2 n0_2 0 {vt}
XR0_2 n0_2 0 0 rhigh w=2u l=4u b=0
V0_3 n0_3 0 {vt}
XR0_3 n0_3 0 0 rhigh w=2u l=4u b=0
V0_4 n0_4 0 {vt}
XR0_4 n0_4 0 0 rhigh w=2u l=4u b=0
V0_5 n0_5 0 {vt}
XR0_5 n0_5 0 0 rhigh w=2u l=4u b=0
V0_6 n0_6 0 {vt}
XR0_6 n0_6 0 0 rhigh w=2u l=4u b=0
V0_7 n0_7 0 {vt}
XR0_7 n0_7 0 0 rhigh w=2u l=4u b=0
V1_0 n1_0 0 {vt}
XR1_0 n1_0 0 0 rhigh w=4u l=16u b=0
V1_1 n1_1 0 {vt}
XR1_1 n1_1 0 0 rhigh w=4u l=16u b=0
V1_2 n1_2 0 {vt}
XR1_2 n1_2 0 0 rhigh w=4u l=16u b=0
V1_3 n1_3 0 {vt}
XR1_3 n1_3 0 0 rhigh w=4u l=16u b=0
V1_4 n1_4 0 {vt}
XR1_4 n1_4 0 0 rhigh w=4u l=16u b=0
V1_5 n1_5 0 {vt}
XR1_5 n1_5 0 0 rhigh w=4u l=16u b=0
V1_6 n1_6 0 {vt}
XR1_6 n1_6 0 0 rhigh w=4u l=16u b=0
V1_7 n1_7 0 {vt}
XR1_7 n1_7 0 0 rhigh w=4u l=16u b=0
V2_0 n2_0 0 {vt}
XR2_0 n2_0 0 0 rhigh w=10u l=40u b=0
V2_1 n2_1 0 {vt}
XR2_1 n2_1 0 0 rhigh w=10u l=40u b=0
V2_2 n2_2 0 {vt}
XR2_2 n2_2 0 0 rhigh w=10u l=40u b=0
V2_3 n2_3 0 {vt}
XR2_3 n2_3 0 0 rhigh w=10u l=40u b=0
V2_4 n2_4 0 {vt}
XR2_4 n2_4 0 0 rhigh w=10u l=40u b=0
V2_5 n2_5 0 {vt}
XR2_5 n2_5 0 0 rhigh w=10u l=40u b=0
V2_6 n2_6 0 {vt}
XR2_6 n2_6 0 0 rhigh w=10u l=40u b=0
V2_7 n2_7 0 {vt}
XR2_7 n2_7 0 0 rhigh w=10u l=40u b=0
V3_0 n3_0 0 {vt}
XR3_0 n3_0 0 0 rhigh w=20u l=50u b=0
V3_1 n3_1 0 {vt}
XR3_1 n3_1 0 0 rhigh w=20u l=50u b=0
V3_2 n3_2 0 {vt}
XR3_2 n3_2 0 0 rhigh w=20u l=50u b=0
V3_3 n3_3 0 {vt}
XR3_3 n3_3 0 0 rhigh w=20u l=50u b=0
V3_4 n3_4 0 {vt}
XR3_4 n3_4 0 0 rhigh w=20u l=50u b=0
V3_5 n3_5 0 {vt}
XR3_5 n3_5 0 0 rhigh w=20u l=50u b=0
V3_6 n3_6 0 {vt}
XR3_6 n3_6 0 0 rhigh w=20u l=50u b=0
V3_7 n3_7 0 {vt}
XR3_7 n3_7 0 0 rhigh w=20u l=50u b=0
V4_0 n4_0 0 {vt}
XR4_0 n4_0 0 0 rsil w=0.5u l=100u b=0
V4_1 n4_1 0 {vt}
XR4_1 n4_1 0 0 rsil w=0.5u l=100u b=0
V4_2 n4_2 0 {vt}
XR4_2 n4_2 0 0 rsil w=0.5u l=100u b=0
V4_3 n4_3 0 {vt}
XR4_3 n4_3 0 0 rsil w=0.5u l=100u b=0
V4_4 n4_4 0 {vt}
XR4_4 n4_4 0 0 rsil w=0.5u l=100u b=0
V4_5 n4_5 0 {vt}
XR4_5 n4_5 0 0 rsil w=0.5u l=100u b=0
V4_6 n4_6 0 {vt}
XR4_6 n4_6 0 0 rsil w=0.5u l=100u b=0
V4_7 n4_7 0 {vt}
XR4_7 n4_7 0 0 rsil w=0.5u l=100u b=0
V5_0 n5_0 0 {vt}
XR5_0 n5_0 0 0 rsil w=2u l=100u b=0
V5_1 n5_1 0 {vt}
XR5_1 n5_1 0 0 rsil w=2u l=100u b=0
V5_2 n5_2 0 {vt}
XR5_2 n5_2 0 0 rsil w=2u l=100u b=0
V5_3 n5_3 0 {vt}
XR5_3 n5_3 0 0 rsil w=2u l=100u b=0
V5_4 n5_4 0 {vt}
XR5_4 n5_4 0 0 rsil w=2u l=100u b=0
V5_5 n5_5 0 {vt}
XR5_5 n5_5 0 0 rsil w=2u l=100u b=0
V5_6 n5_6 0 {vt}
XR5_6 n5_6 0 0 rsil w=2u l=100u b=0
V5_7 n5_7 0 {vt}
XR5_7 n5_7 0 0 rsil w=2u l=100u b=0
.control
op
let r0 = vector(8)
let r0[0] = 0.1/(-i(V0_0))
let p0_0 = r0[0]
echo ri_0_0 = $&p0_0
let r0[1] = 0.1/(-i(V0_1))
let p0_1 = r0[1]
echo ri_0_1 = $&p0_1
let r0[2] = 0.1/(-i(V0_2))
let p0_2 = r0[2]
echo ri_0_2 = $&p0_2
let r0[3] = 0.1/(-i(V0_3))
let p0_3 = r0[3]
echo ri_0_3 = $&p0_3
let r0[4] = 0.1/(-i(V0_4))
let p0_4 = r0[4]
echo ri_0_4 = $&p0_4
let r0[5] = 0.1/(-i(V0_5))
let p0_5 = r0[5]
echo ri_0_5 = $&p0_5
let r0[6] = 0.1/(-i(V0_6))
let p0_6 = r0[6]
echo ri_0_6 = $&p0_6
let r0[7] = 0.1/(-i(V0_7))
let p0_7 = r0[7]
echo ri_0_7 = $&p0_7
let m0 = mean(r0)
let d0 = r0/m0 - 1
let s0 = sqrt(mean(d0*d0)*8/7)*100
echo r_rhigh2x4 = $&m0
echo rel_sd_rhigh2x4 = $&s0
let q0 = r0[0]
echo r0_rhigh2x4 = $&q0
let r1 = vector(8)
let r1[0] = 0.1/(-i(V1_0))
let p1_0 = r1[0]
echo ri_1_0 = $&p1_0
let r1[1] = 0.1/(-i(V1_1))
let p1_1 = r1[1]
echo ri_1_1 = $&p1_1
let r1[2] = 0.1/(-i(V1_2))
let p1_2 = r1[2]
echo ri_1_2 = $&p1_2
let r1[3] = 0.1/(-i(V1_3))
let p1_3 = r1[3]
echo ri_1_3 = $&p1_3
let r1[4] = 0.1/(-i(V1_4))
let p1_4 = r1[4]
echo ri_1_4 = $&p1_4
let r1[5] = 0.1/(-i(V1_5))
let p1_5 = r1[5]
echo ri_1_5 = $&p1_5
let r1[6] = 0.1/(-i(V1_6))
let p1_6 = r1[6]
echo ri_1_6 = $&p1_6
let r1[7] = 0.1/(-i(V1_7))
let p1_7 = r1[7]
echo ri_1_7 = $&p1_7
let m1 = mean(r1)
let d1 = r1/m1 - 1
let s1 = sqrt(mean(d1*d1)*8/7)*100
echo r_rhigh4x16 = $&m1
echo rel_sd_rhigh4x16 = $&s1
let q1 = r1[0]
echo r0_rhigh4x16 = $&q1
let r2 = vector(8)
let r2[0] = 0.1/(-i(V2_0))
let p2_0 = r2[0]
echo ri_2_0 = $&p2_0
let r2[1] = 0.1/(-i(V2_1))
let p2_1 = r2[1]
echo ri_2_1 = $&p2_1
let r2[2] = 0.1/(-i(V2_2))
let p2_2 = r2[2]
echo ri_2_2 = $&p2_2
let r2[3] = 0.1/(-i(V2_3))
let p2_3 = r2[3]
echo ri_2_3 = $&p2_3
let r2[4] = 0.1/(-i(V2_4))
let p2_4 = r2[4]
echo ri_2_4 = $&p2_4
let r2[5] = 0.1/(-i(V2_5))
let p2_5 = r2[5]
echo ri_2_5 = $&p2_5
let r2[6] = 0.1/(-i(V2_6))
let p2_6 = r2[6]
echo ri_2_6 = $&p2_6
let r2[7] = 0.1/(-i(V2_7))
let p2_7 = r2[7]
echo ri_2_7 = $&p2_7
let m2 = mean(r2)
let d2 = r2/m2 - 1
let s2 = sqrt(mean(d2*d2)*8/7)*100
echo r_rhigh10x40 = $&m2
echo rel_sd_rhigh10x40 = $&s2
let q2 = r2[0]
echo r0_rhigh10x40 = $&q2
let r3 = vector(8)
let r3[0] = 0.1/(-i(V3_0))
let p3_0 = r3[0]
echo ri_3_0 = $&p3_0
let r3[1] = 0.1/(-i(V3_1))
let p3_1 = r3[1]
echo ri_3_1 = $&p3_1
let r3[2] = 0.1/(-i(V3_2))
let p3_2 = r3[2]
echo ri_3_2 = $&p3_2
let r3[3] = 0.1/(-i(V3_3))
let p3_3 = r3[3]
echo ri_3_3 = $&p3_3
let r3[4] = 0.1/(-i(V3_4))
let p3_4 = r3[4]
echo ri_3_4 = $&p3_4
let r3[5] = 0.1/(-i(V3_5))
let p3_5 = r3[5]
echo ri_3_5 = $&p3_5
let r3[6] = 0.1/(-i(V3_6))
let p3_6 = r3[6]
echo ri_3_6 = $&p3_6
let r3[7] = 0.1/(-i(V3_7))
let p3_7 = r3[7]
echo ri_3_7 = $&p3_7
let m3 = mean(r3)
let d3 = r3/m3 - 1
let s3 = sqrt(mean(d3*d3)*8/7)*100
echo r_rhigh20x50 = $&m3
echo rel_sd_rhigh20x50 = $&s3
let q3 = r3[0]
echo r0_rhigh20x50 = $&q3
let r4 = vector(8)
let r4[0] = 0.1/(-i(V4_0))
let p4_0 = r4[0]
echo ri_4_0 = $&p4_0
let r4[1] = 0.1/(-i(V4_1))
let p4_1 = r4[1]
echo ri_4_1 = $&p4_1
let r4[2] = 0.1/(-i(V4_2))
let p4_2 = r4[2]
echo ri_4_2 = $&p4_2
let r4[3] = 0.1/(-i(V4_3))
let p4_3 = r4[3]
echo ri_4_3 = $&p4_3
let r4[4] = 0.1/(-i(V4_4))
let p4_4 = r4[4]
echo ri_4_4 = $&p4_4
let r4[5] = 0.1/(-i(V4_5))
let p4_5 = r4[5]
echo ri_4_5 = $&p4_5
let r4[6] = 0.1/(-i(V4_6))
let p4_6 = r4[6]
echo ri_4_6 = $&p4_6
let r4[7] = 0.1/(-i(V4_7))
let p4_7 = r4[7]
echo ri_4_7 = $&p4_7
let m4 = mean(r4)
let d4 = r4/m4 - 1
let s4 = sqrt(mean(d4*d4)*8/7)*100
echo r_rsil0p5x100 = $&m4
echo rel_sd_rsil0p5x100 = $&s4
let q4 = r4[0]
echo r0_rsil0p5x100 = $&q4
let r5 = vector(8)
let r5[0] = 0.1/(-i(V5_0))
let p5_0 = r5[0]
echo ri_5_0 = $&p5_0
let r5[1] = 0.1/(-i(V5_1))
let p5_1 = r5[1]
echo ri_5_1 = $&p5_1
let r5[2] = 0.1/(-i(V5_2))
let p5_2 = r5[2]
echo ri_5_2 = $&p5_2
let r5[3] = 0.1/(-i(V5_3))
let p5_3 = r5[3]
echo ri_5_3 = $&p5_3
let r5[4] = 0.1/(-i(V5_4))
let p5_4 = r5[4]
echo ri_5_4 = $&p5_4
let r5[5] = 0.1/(-i(V5_5))
let p5_5 = r5[5]
echo ri_5_5 = $&p5_5
let r5[6] = 0.1/(-i(V5_6))
let p5_6 = r5[6]
echo ri_5_6 = $&p5_6
let r5[7] = 0.1/(-i(V5_7))
let p5_7 = r5[7]
echo ri_5_7 = $&p5_7
let m5 = mean(r5)
let d5 = r5/m5 - 1
let s5 = sqrt(mean(d5*d5)*8/7)*100
echo r_rsil2x100 = $&m5
echo rel_sd_rsil2x100 = $&s5
let q5 = r5[0]
echo r0_rsil2x100 = $&q5
.endc
.end
