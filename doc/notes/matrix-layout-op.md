# matrix_carry: operating points on the extracted matrix fell back to transient

Seen: `signoff run signoff/matrix.toml` took 90 s for the 17 operating points of
benches/blocks/matrix_carry.sp at three corners; each run.log showed "True gmin stepping
failed", "source stepping failed", "Transient op started" for every code.
Cause: the extracted netlist gives each resistor body (100 pieces and 42 dummies) a floating
node held only by Rfloat = 1e15 Ohm and capacitors, which gmin and source stepping can't settle.
Fix: `.option rshunt=1e12` in the bench (1 pA at 1 V against 100 uA): the plain Newton converges,
the run takes 5 s a corner and the figures are unchanged (tt 0.187 %). Every bench that simulates
the extracted matrix inside the top will meet the same fall-back.

Inside the TIA: the benches of signoff/alnorm.toml simulate the merged extracted netlist
(layout/merge.py), which ties each floating resistor-body net, and each net held only by shorted
dummy resistors, to ground through 1 TOhm in place of the extraction's 1e15 Ohm. Before that tie
the dummies' nets were singular ("check node xdut.xmat.net_25_46_202_66"), every operating point of
the ac bench at tt fell back to a transient one, and the run took 30 s; with it the plain Newton
converges, in 12 s, with the same figures (sim, tt).
