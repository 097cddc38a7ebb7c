* point {{K}}: {{ARC}} (combinational) at input transition {{TR_NS}} ns (full ramps {{RAMP_RISE}} s
* rising, {{RAMP_FALL}} s falling), load {{LOAD_F}} F. {{HELD}}
* {{PIN}} starts at 0 V ({{OUTPUT}} low) and makes an initialising pulse (50 ps ramps) at
* {{T_INIT}} s; after at least half a clock period low it rises with the table's ramp from
* {{TA0}} s ({{OUTPUT}} rises) and falls with the table's ramp from {{TB0}} s ({{OUTPUT}} falls).
* {{OUTPUT}} is read at TA0, TB0 and 1 ps before the stop time to show it settled.
alter @v{{PIN_NET}}[pwl] = [ {{PIN_PWL}} ]
alter cl = {{LOAD_F}}
tran 1p {{TSTOP}} 0 {{TMAX}}
meas tran drise_{{K}} TRIG v({{PIN_NET}}) VAL={{V_IN_RISE}} RISE=1 TD={{TA0}} TARG v({{OUTPUT_NET}}) VAL={{V_OUT_RISE}} RISE=1 TD={{TA0}}
meas tran dfall_{{K}} TRIG v({{PIN_NET}}) VAL={{V_IN_FALL}} FALL=1 TD={{TB0}} TARG v({{OUTPUT_NET}}) VAL={{V_OUT_FALL}} FALL=1 TD={{TB0}}
meas tran trise_{{K}} TRIG v({{OUTPUT_NET}}) VAL={{V_LO_RISE}} RISE=1 TD={{TA0}} TARG v({{OUTPUT_NET}}) VAL={{V_HI_RISE}} RISE=1 TD={{TA0}}
meas tran tfall_{{K}} TRIG v({{OUTPUT_NET}}) VAL={{V_HI_FALL}} FALL=1 TD={{TB0}} TARG v({{OUTPUT_NET}}) VAL={{V_LO_FALL}} FALL=1 TD={{TB0}}
meas tran qa_{{K}} FIND v({{OUTPUT_NET}}) AT={{TA0}}
meas tran qb_{{K}} FIND v({{OUTPUT_NET}}) AT={{TB0}}
meas tran qz_{{K}} FIND v({{OUTPUT_NET}}) AT={{T_END}}
