* copy {{K}}: CLK->Q at input transition {{TR_NS}} ns, load {{LOAD_F}} F.
* Clock: linear 0-100 % ramps of full length {{RAMP}} s, 50 % crossings rising at H, 3H,
* 5H and falling at 2H, 4H, 6H (H = {{H}} s). D rises at 1.5H and falls at 3.5H (50 ps
* ramps), both while CLK is high and 1.5H before the next rising edge, so that Q rises
* after the edge at 3H and falls after the one at 5H.
VCLK{{K}} clk{{K}} 0 PULSE(0 {{VDD}} {{CLK_TD}} {{RAMP}} {{RAMP}} {{CLK_PW}} {{PERIOD}})
VD{{K}} d{{K}} 0 PWL(0 0 {{D_UP0}} 0 {{D_UP1}} {{VDD}} {{D_DN0}} {{VDD}} {{D_DN1}} 0)
X{{K}} clk{{K}} d{{K}} vgnd vnb vpb vpwr q{{K}} {{CELL}}
CL{{K}} q{{K}} 0 {{LOAD_F}}
* delay: the clock's input-threshold crossing to Q's output-threshold crossing
.meas tran drise_{{K}} TRIG v(clk{{K}}) VAL={{V_IN_RISE}} RISE=2 TARG v(q{{K}}) VAL={{V_OUT_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1
.meas tran dfall_{{K}} TRIG v(clk{{K}}) VAL={{V_IN_RISE}} RISE=3 TARG v(q{{K}}) VAL={{V_OUT_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1
* output transition between the slew thresholds (divided by the derating in the test)
.meas tran trise_{{K}} TRIG v(q{{K}}) VAL={{V_LO_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1 TARG v(q{{K}}) VAL={{V_HI_RISE}} TD={{T_Q_RISE_AFTER}} RISE=1
.meas tran tfall_{{K}} TRIG v(q{{K}}) VAL={{V_HI_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1 TARG v(q{{K}}) VAL={{V_LO_FALL}} TD={{T_Q_FALL_AFTER}} FALL=1
* Q levels for the edge and sense: 1.9H (CLK high, D = 1 since 1.5H), 2.9H (CLK low after
* the falling edge at 2H), 3.9H (after the rising edge at 3H), 4.9H (CLK low, D = 0 since
* 3.5H), 5.9H (after the rising edge at 5H)
.meas tran qa_{{K}} FIND v(q{{K}}) AT={{T_A}}
.meas tran qb_{{K}} FIND v(q{{K}}) AT={{T_B}}
.meas tran qc_{{K}} FIND v(q{{K}}) AT={{T_C}}
.meas tran qd_{{K}} FIND v(q{{K}}) AT={{T_D}}
.meas tran qe_{{K}} FIND v(q{{K}}) AT={{T_E}}
