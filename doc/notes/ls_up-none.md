# ls_up: no failure met

First cut (cross-coupled 1u/1u pmos latch, 8u/0.45u hv nmos pull-downs, VDDA output buffers)
switched at tt and at slow_cold with VDDD 1.08 V and VDDA 3.0 and 3.6 V; static current < 0.1 nA.
