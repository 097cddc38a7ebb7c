* pin charge {{K}}: {{PIN}} falls with a {{RAMP_FALL}} s ramp from {{TF0}} s and rises with a
* {{RAMP_RISE}} s ramp from {{TR0}} s; the other sources as the run before this one in the
* deck left them ({{HELD}}). The charge the source of {{PIN}} gives over each edge, from 5 ps
* before its ramp to {{TAIL}} s after it, over vdd is the pin's capacitance. {{OUTPUT}} is read
* 1 ps before the stop time.
alter @v{{PIN_NET}}[pwl] = [ {{PIN_PWL}} ]
alter cl = {{LOAD_F}}
tran 1p {{TSTOP}} 0 {{TMAX}}
meas tran cpf_{{K}} INTEG i(v{{PIN_NET}}) FROM={{F_FROM}} TO={{F_TO}}
meas tran cpr_{{K}} INTEG i(v{{PIN_NET}}) FROM={{R_FROM}} TO={{R_TO}}
meas tran qz_{{K}} FIND v({{OUTPUT_NET}}) AT={{T_END}}
