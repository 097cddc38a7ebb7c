* point {{K}}: {{ARC}} at input transition {{TR_NS}} ns (full ramp {{RAMP}} s), load {{LOAD_F}} F.
* {{CLOCK}}: a first active edge (50 ps ramps) at {{T_INIT}} s with D = 0 sets Q = 0;
* D rises at {{T_D_UP}} s; edge A, with the table's ramp, starts at {{TA0}} s (Q rises);
* {{CLOCK}} returns to its idle level when Q has settled and D falls; edge B starts at
* {{TB0}} s (Q falls). Q is read at TA0, TB0 and 1 ps before the stop time to show it settled.
alter @v{{CLOCK_NET}}[pwl] = [ {{CLOCK_PWL}} ]
alter @vd[pwl] = [ {{D_PWL}} ]
{{COMPLEMENT_ALTERS}}
alter cl = {{LOAD_F}}
tran 1p {{TSTOP}} 0 {{TMAX}}
meas tran drise_{{K}} TRIG v({{CLOCK_NET}}) VAL={{V_IN}} {{ACTIVE}}=1 TD={{TA0}} TARG v(q) VAL={{V_OUT_RISE}} RISE=1 TD={{TA0}}
meas tran dfall_{{K}} TRIG v({{CLOCK_NET}}) VAL={{V_IN}} {{ACTIVE}}=1 TD={{TB0}} TARG v(q) VAL={{V_OUT_FALL}} FALL=1 TD={{TB0}}
meas tran trise_{{K}} TRIG v(q) VAL={{V_LO_RISE}} RISE=1 TD={{TA0}} TARG v(q) VAL={{V_HI_RISE}} RISE=1 TD={{TA0}}
meas tran tfall_{{K}} TRIG v(q) VAL={{V_HI_FALL}} FALL=1 TD={{TB0}} TARG v(q) VAL={{V_LO_FALL}} FALL=1 TD={{TB0}}
meas tran qa_{{K}} FIND v(q) AT={{TA0}}
meas tran qb_{{K}} FIND v(q) AT={{TB0}}
meas tran qz_{{K}} FIND v(q) AT={{T_END}}
