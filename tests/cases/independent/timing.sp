* omen-strike independent CLK->Q timing check (tests/test_independent.py), deck written for this test, not filled from the product's template.
* 1.8 V, 25 C, tt models. Clock: linear ramps of full length {{RAMP}} s, 50 % crossings
* rising at H, 3H, 5H and falling at 2H, 4H, 6H (H = {{H}} s). D rises at 1.5H and falls
* at 3.5H (50 ps ramps), both while CLK is high, so that Q rises at 3H and falls at 5H.
* Placeholders {{...}} are filled at test time (the model path from $PDK_ROOT).
.lib "{{MODEL_LIB}}" tt
.include "{{WRAPPED}}"
.temp 25
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14

VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0
VCLK clk 0 PULSE(0 1.8 {{CLK_TD}} {{RAMP}} {{RAMP}} {{CLK_PW}} {{PERIOD}})
VD d 0 PWL(0 0 {{D_UP0}} 0 {{D_UP1}} 1.8 {{D_DN0}} 1.8 {{D_DN1}} 0)
X1 clk d vgnd vnb vpb vpwr q {{CELL}}
CL q 0 {{LOAD_F}}

.tran 1p {{TSTOP}} 0 2p

* delay: clock input threshold to Q output threshold (kit header)
.meas tran drise TRIG v(clk) VAL={{V_IN_RISE}} RISE=2 TARG v(q) VAL={{V_OUT_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1
.meas tran dfall TRIG v(clk) VAL={{V_IN_RISE}} RISE=3 TARG v(q) VAL={{V_OUT_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1
* output transition between the slew thresholds (divided by the derating in the test)
.meas tran trise TRIG v(q) VAL={{V_LO_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1 TARG v(q) VAL={{V_HI_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1
.meas tran tfall TRIG v(q) VAL={{V_HI_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1 TARG v(q) VAL={{V_LO_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1
* Q levels for the edge and sense: 1.9H (CLK high, D = 1 since 1.5H), 2.9H (CLK low after
* the falling edge at 2H), 3.9H (after the rising edge at 3H), 4.9H (CLK low, D = 0 since
* 3.5H), 5.9H (after the rising edge at 5H)
.meas tran qa FIND v(q) AT={{T_A}}
.meas tran qb FIND v(q) AT={{T_B}}
.meas tran qc FIND v(q) AT={{T_C}}
.meas tran qd FIND v(q) AT={{T_D}}
.meas tran qe FIND v(q) AT={{T_E}}
.end
