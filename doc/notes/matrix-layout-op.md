# matrix_carry: operating points on the extracted matrix fell back to transient

Seen: `signoff run signoff/matrix.toml` took 90 s for the 17 operating points of
benches/blocks/matrix_carry.sp at three corners; each run.log showed "True gmin stepping
failed", "source stepping failed", "Transient op started" for every code.
Cause: the extracted netlist gives each resistor body (100 pieces and 42 dummies) a floating
node held only by Rfloat = 1e15 Ohm and capacitors, which gmin and source stepping can't settle.
Fix: `.option rshunt=1e12` in the bench (1 pA at 1 V against 100 uA): the plain Newton converges,
the run takes 5 s a corner and the figures are unchanged (tt 0.187 %). Every bench that simulates
the extracted matrix inside the top will meet the same fall-back.
