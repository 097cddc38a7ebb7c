* copy {{K}}: input pin capacitance of CLK and D, at input transition {{TR_NS}} ns and load
* {{LOAD_F}} F: what the written Liberty's pin capacitance claims to be: the charge an
* input's source gives the cell over one of its edges, divided by vdd, at the grid point
* of least input transition and least load. CLK: its rising edge at which Q rises, from
* the start of the ramp to 100 ps after its end. D: 300 ps from the start of each 50 ps
* edge, which starts at CLK's falling 50 % crossing; the mean of D's two edges.
* CLK: linear 0-100 % ramps of {{RAMP}} s, 50 % crossings rising at 2, 6, 10 ns and
* falling at 4, 8 ns. D: 0, rising at 4 ns, falling at 8 ns. Q: 0 after the clock edge
* at 2 ns, 1 after the one at 6 ns. Needs a transient to 9 ns with 1 ps largest step.
VCLK{{K}} clk{{K}} 0 PULSE(0 {{VDD}} {{CLK_TD}} {{RAMP}} {{RAMP}} {{CLK_PW}} 4n)
VD{{K}} d{{K}} 0 PWL(0 0 4n 0 4.05n {{VDD}} 8n {{VDD}} 8.05n 0)
X{{K}} clk{{K}} d{{K}} vgnd vnb vpb vpwr q{{K}} {{CELL}}
CL{{K}} q{{K}} 0 {{LOAD_F}}
* i(V) flows into the source's + terminal: the charge a source gives is minus the integral
.meas tran qclk_{{K}} INTEG i(vclk{{K}}) FROM={{CLK_FROM}} TO={{CLK_TO}}
.meas tran qdrise_{{K}} INTEG i(vd{{K}}) FROM=4n TO=4.3n
.meas tran qdfall_{{K}} INTEG i(vd{{K}}) FROM=8n TO=8.3n
* Q before and after the rising clock edge at 6 ns
.meas tran qlo_{{K}} FIND v(q{{K}}) AT=5.9n
.meas tran qhi_{{K}} FIND v(q{{K}}) AT=7.9n
