* omen-strike independent Qcrit check (tests/independent/), deck written for this
* test, not filled from the product's template. Each copy of the cell (strike_copy.sp)
* takes one strike; the cell is the test's own Magic extraction with the struck node
* brought out as an extra port.
* Conditions: bench specification, sections 5.1 and 5.2: {{VDD}} V, {{TEMP}} C, model
* section {{SECTION}} of the {{MODEL_SET}} model set, 4 ns clock with 50 ps linear ramps,
* D held at the stored value, 2 fF load on Q.
* Placeholders {{...}} are filled at test time (the model path from $PDK_ROOT).
.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{WRAPPED}}"
.temp {{TEMP}}
* minbreak 1 fs: see timing.sp
.options minbreak=1e-15 reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14

VPWR vpwr 0 {{VDD}}
VPB vpb 0 {{VDD}}
VGND vgnd 0 0
VNB vnb 0 0

* clock: 50 % crossings rising at 2, 6, 10 ns and falling at 4, 8 ns.
* CLK high 6..8 ns (mid 7 ns), CLK low 8..10 ns (mid 9 ns); Q is sampled at 10 ns.
VCLK clk 0 PULSE(0 {{VDD}} 1.975n 50p 50p 1.95n 4n)

* data held at stored state 0 (net d0) or 1 (net d1)
VD0 d0 0 0
VD1 d1 0 {{VDD}}

{{COPIES}}

* 1 ps largest step, so that the 5 ps rise of the pulse is resolved
.tran 1p 10.2n 0 1p
.end
