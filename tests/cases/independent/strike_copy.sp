* copy {{K}}: {{LATCH}} node {{NODE}}, stored state {{STATE}}, {{PHASE}} phase, t0 {{T0}}, {{Q_FC}} fC, {{DIRECTION}}
X{{K}} clk d{{STATE}} vgnd vnb vpb vpwr q{{K}} sn{{K}} {{PROBE_CELL}}
CL{{K}} q{{K}} 0 2f
* sense source in series with the strike: i(vs{{K}}) is minus the current pushed into the node
VS{{K}} sn{{K}} m{{K}} 0
* EXP with TD1 = TD2 = t0: amplitude Q / (tau_f - tau_r), tau_r 5 ps, tau_f 50 ps
I{{K}} {{FROM}} {{TO}} EXP(0 {{AMP}} {{T0}} 5p {{T0}} 50p)
.meas tran vn{{K}} FIND v(sn{{K}}) AT={{T0}}
.meas tran vq{{K}} FIND v(q{{K}}) WHEN v(clk)=0.9 RISE=3
.meas tran qi{{K}} INTEG i(vs{{K}}) FROM={{T0}} TO=10.2n
