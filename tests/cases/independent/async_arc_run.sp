* point {{K}}: {{ARC}} ({{TIMING_TYPE}}) at input transition {{TR_NS}} ns (full ramp {{RAMP}} s), load {{LOAD_F}} F.
* D held at {{D_LEVEL}} V; an active edge of {{CLOCK}} (50 ps ramps) at {{T_INIT}} s sets Q to
* the level the arc moves it from, then {{CLOCK}} stays at its idle level; {{PIN}} falls
* with the table's ramp from {{TP0}} s and Q {{Q_EDGE}}s. Q is read at TP0 and 1 ps before the stop time.
alter @v{{CLOCK_NET}}[pwl] = [ {{CLOCK_PWL}} ]
alter @v{{PIN_NET}}[pwl] = [ {{PIN_PWL}} ]
alter vd dc = {{D_LEVEL}}
{{COMPLEMENT_ALTERS}}
alter cl = {{LOAD_F}}
tran 1p {{TSTOP}} 0 {{TMAX}}
meas tran d_{{K}} TRIG v({{PIN_NET}}) VAL={{V_IN}} FALL=1 TD={{TP0}} TARG v(q) VAL={{V_OUT}} {{Q_EDGE_KW}}=1 TD={{TP0}}
meas tran t_{{K}} TRIG v(q) VAL={{V_FROM}} {{Q_EDGE_KW}}=1 TD={{TP0}} TARG v(q) VAL={{V_TO}} {{Q_EDGE_KW}}=1 TD={{TP0}}
meas tran qa_{{K}} FIND v(q) AT={{TP0}}
meas tran qz_{{K}} FIND v(q) AT={{T_END}}
