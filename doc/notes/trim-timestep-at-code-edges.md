# trim: 'timestep too small' at a code edge

**Seen.** `signoff sim signoff/alnorm.toml trim --corner tt` (schematic): the nominal run stopped
at 8.5 us, 'trouble with node xdut.xls7.inb'; after a 1 fF wire load on that node, mismatch sample
16 stopped at 23.5 us on node d2, and the drift bench's trim at slow_cold on node d1, each a few
ns after a clock edge, while the search moved a code line.

**Cause.** The code lines had no capacitance of their own: d_cosim's dac_bridge (0.2 ns edges)
drove 1 kOhm into the gate of ls_up's input inverter, and the internal node inb between that
inverter and the 8 um pull-down had only device capacitance. The time-step control met a node with
an RC of a few ps and a latch flipping behind it.

**Fix.** What the real wiring has: 1 fF of wire on ls_up's inb (ip/ls_up.spice), 20 fF of route
on each code line and 0.5 ns edges from the logic (a standard cell at 1.2 V into a route) in
benches/trim.sp. After it: trim at tt and all 20 mismatch samples ran (trim_mc -0.35 to +0.38 %),
and drift at slow_cold ran (1.94 % p-p).
