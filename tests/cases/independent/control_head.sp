* omen-strike independent check (tests/independent/): {{PURPOSE}}.
* Deck written for this test, not filled from the product's template. One copy of
* {{CELL}}; the .control block below takes one transient per run (a timing point or a
* strike), each after `alter` lines that set every source and load that run uses, so
* that the model library loads once for all the runs of this deck.
* Conditions: {{VDD}} V, {{TEMP}} C, model section {{SECTION}} of the {{MODEL_SET}} model
* set; the inputs of bench specification, section 5.2 (ties and complement pins below).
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

{{CIRCUIT}}

.control
{{RUNS}}
echo {{END_MARK}}
.endc
.end
