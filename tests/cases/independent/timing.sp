* omen-strike independent CLK->Q timing check (tests/independent/), deck written for
* this test, not filled from the product's template. The deck holds several copies of the
* cell, each with its own clock, data input and load (timing_copy.sp: one table point
* each; pincap.sp: the pin capacitance copy), sharing the supplies.
* {{VDD}} V, {{TEMP}} C, model section {{SECTION}} of the {{MODEL_SET}} model set.
* Placeholders {{...}} are filled at test time (the model path from $PDK_ROOT).
.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{WRAPPED}}"
.temp {{TEMP}}
* minbreak 1 fs: with the default (5e-5 x the largest step) ngspice 45 stopped at a PWL
* corner of D with "Timestep too small" (timestep 2.5e-24 s) in a run of 2026-12-17
.options minbreak=1e-15 reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14

VPWR vpwr 0 {{VDD}}
VPB vpb 0 {{VDD}}
VGND vgnd 0 0
VNB vnb 0 0

{{COPIES}}

.tran 1p {{TSTOP}} 0 {{TMAX}}
.end
