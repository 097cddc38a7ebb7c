* strike {{K}}: node {{NODE}} of the {{LATCH}} loop, stored state {{STATE}}, {{PHASE}} phase, t0 {{T0}} s, {{Q_FC}} fC, {{DIRECTION}}
* {{DATA_PIN}} held at the stored state; the struck node's source set to amplitude {{AMP}} A
* (EXP with TD1 = TD2 = t0, tau_r 5 ps, tau_f 50 ps, amplitude Q / 45 ps; positive pushes
* into the node), every other strike source to 0. {{OUTPUT}} is read at {{T_SAMPLE}} s:
* {{SAMPLE_RULE}}.
alter v{{DATA_NET}} dc = {{D_LEVEL}}
{{SOURCE_ALTERS}}
tran 1p {{TSTOP}} 0 1p
meas tran vn_{{K}} FIND v(sn{{I}}) AT={{T0}}
meas tran vq_{{K}} FIND v({{OUTPUT_NET}}) AT={{T_SAMPLE}}
meas tran qi_{{K}} INTEG i(vs{{I}}) FROM={{T0}} TO={{TSTOP}}
