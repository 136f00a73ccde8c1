# zt_supply: Zt moves with VDDA at the slow corners (design review X1)

**Seen.** `signoff sim signoff/alnorm.toml zt_supply --corner C --samples 0` (matrix and op-amp
extracted, the rest schematic, 2026-12-24, the tree of commit ef1e491): the code found at VDDA
3.3 V, then Zt at 3.0 and 3.6 V. Largest shift 0.283 % at tt, 0.069 % at fast_hot, 0.028 % at
fast_cold, but 0.566 % at slow_cold and 0.570 % at slow_hot, against the row's 0.3 %. At the
slow corners Zt is higher at 3.0 V and lower at 3.6 V.

**Cause.** The matrix's switches. Each bit's TG is an sg13_hv nmos that sets R_TG, with a small
pmos beside it; their gates swing between VSS and VDDA (level shifters XLS0..7 from VDDA). The
nmos's on-resistance goes as 1 / (VDDA - V_node - V_th): at ss with V_th high and the nodes near
VCM the overdrive is small, so 0.6 V of VDDA moves R_TG by tens of percent, and R_TG's share of
each branch (up to 0.5 % of R by the plan) carries that into Zt. At ff the pmos conducts well
and its body, tied to VDDA, moves the other way, so the two cancel; at ss the pmos barely
conducts and nothing cancels.

## Attempt 1: a fixed gate rail

The level shifters XLS0..7 fed from an ideal 3.0 V source in a copy of the top, the rest as in
the product, code 243 at slow_cold (a copy of the zt_supply run folder, one DC operating point a
supply): Zt 10002.3, 10015.4 and 10030.6 Ohm at VDDA 3.0, 3.3 and 3.6 V, a span of +0.28 % with
the opposite sign. The nmos no longer sees VDDA, but the pmos's body does: its threshold moves
with VDDA and R_TG with it. A gate rail alone, held below the lowest VDDA, brings the shift to the
limit's edge at best and needs a regulator that the IP does not have.

## Attempts 2 and 3: the matrix's switches resized (schematic matrix)

In a copy of the project with the matrix from its schematic (ip/matrix.spice; the product runs
its extracted netlist), `signoff sim ... zt_supply --corner slow_hot` and `trim` at slow_cold and
tt, 2026-12-24. The matrix alone, in a DC run of its own outside the project's benches,
reproduces both misses (supply shift +0.565 / -0.250 %, R(25 / 100 / 150 uA) = 9933 / 10004 /
10036 Ohm), so the switches are the whole cause. Bits 0 to 5 conduct through their nmos only;
bits 6 and 7 sit at 1.5 to 2.1 V, where the nmos is nearly off and the pmos carries the current:
at slow_cold, code 243, switch 7 is about 226 Ohm at VDDA 3.0 V and 100 Ohm at 3.6 V. The same
runs put the switches' share of R at up to 1.29 % (tt), 1.63 % (slow_cold) and 2.33 %
(slow_hot), against the plan's 0.5 %.

| attempt | zt_supply slow_hot (<= 0.3 %) | linear2 slow_cold (<= 1 %) | what else moved |
|---|---|---|---|
| product (schematic matrix) | 0.570 % (+0.570 / -0.305) | 1.031 % | - |
| 2: every nmos x2 | 0.508 % | 1.011 % | MSB carry non-monotonic at both slow corners (DNL -1.6 LSB); about +450 fF at code 255 |
| 3: pmos of bits 6, 7 x3, R_P7 and R_P6 re-tuned to hold R(128), R(64) at tt | 0.234 % (0.213 % at slow_cold) | 0.239 % | largest step 0.49 % at slow_hot (carry 127/128) against the step row's 0.4 %; +343 fF |

Attempt 3 meets both rows but breaks the step row, a locked row: the design balances switch 7's
drift against the sum of switches 0 to 6 at the MSB carry, and moving one group's resistance
moves D7 against D0..D6 at some corner. It was not taken.

**Where it stands.** Missed at the slow corners, best 0.566 % (slow_cold) and 0.570 % (slow_hot)
in the product, on signoff/pending as `alnorm:spec:zt_supply`. A fix is a matrix redesign: a
larger R_P in each branch so that the switches' share of R falls toward the plan's 0.5 %, every
switch resized together with R_Pk re-tuned at the five corners, the matrix re-drawn (its
capacitance, already over budget, grows), or a regulated gate rail below the lowest VDDA with
the switch pmos's n-wells on it (attempt 1 shows the rail alone is not enough while the wells
sit at VDDA).
