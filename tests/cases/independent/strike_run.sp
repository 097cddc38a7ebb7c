* strike {{K}}: {{LATCH}} node {{NODE}}, stored state {{STATE}}, {{PHASE}} phase, t0 {{T0}}, {{Q_FC}} fC, {{DIRECTION}}
* D (and a complement pin at the other level) set to the stored state; the struck node's
* source set to amplitude {{AMP}} A (EXP with TD1 = TD2 = t0, tau_r 5 ps, tau_f 50 ps,
* amplitude Q / 45 ps; positive pushes into the node), every other strike source to 0.
* Q is read at the 50 % crossing of the clock's active edge number {{N_EDGE}} (the next
* active edge after the strike).
alter vd dc = {{D_LEVEL}}
{{COMPLEMENT_ALTERS}}
{{SOURCE_ALTERS}}
tran 1p {{TSTOP}} 0 1p
meas tran vn_{{K}} FIND v(sn{{I}}) AT={{T0}}
meas tran vq_{{K}} FIND v(q) WHEN v({{CLOCK_NET}})={{V_HALF}} {{ACTIVE}}={{N_EDGE}}
meas tran qi_{{K}} INTEG i(vs{{I}}) FROM={{T0}} TO={{TSTOP}}
