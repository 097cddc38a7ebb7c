* omen-strike independent input pin capacitance check (tests/test_independent.py), deck
* written for this test. 1.8 V, 25 C, tt models, 50 ps linear ramps, 2 fF on Q.
* Copy 1: CLK rises at 2 ns and falls at 4 ns (50 % crossings), D held at 0.
* Copy 2: D rises at 2 ns and falls at 4 ns, CLK held at 0.
* Capacitance = charge the source gives over an edge / 1.8 V.
* Placeholders {{...}} are filled at test time (the model path from $PDK_ROOT).
.lib "{{MODEL_LIB}}" tt
.include "{{WRAPPED}}"
.temp 25
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14

VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0

VCLK1 clk1 0 PWL(0 0 1.975n 0 2.025n 1.8 3.975n 1.8 4.025n 0)
VD1 d1 0 0
X1 clk1 d1 vgnd vnb vpb vpwr q1 {{CELL}}
CL1 q1 0 2f

VCLK2 clk2 0 0
VD2 d2 0 PWL(0 0 1.975n 0 2.025n 1.8 3.975n 1.8 4.025n 0)
X2 clk2 d2 vgnd vnb vpb vpwr q2 {{CELL}}
CL2 q2 0 2f

* largest step 1 ps: with 2 ps ngspice 45 stopped at the last time point of this deck
* ("Timestep too small", node vd2#branch, 2026-12-17)
.tran 1p 5.5n 0 1p
* i(V) flows into the source's + terminal: a rising edge gives a negative integral
.meas tran qclk_rise INTEG i(vclk1) FROM=1.9n TO=3n
.meas tran qclk_fall INTEG i(vclk1) FROM=3.9n TO=5n
.meas tran qd_rise INTEG i(vd2) FROM=1.9n TO=3n
.meas tran qd_fall INTEG i(vd2) FROM=3.9n TO=5n
.end
