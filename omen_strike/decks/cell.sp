* omen-strike deck: ${purpose}
* cell ${cell}, kit ${kit}, corner ${corner} (${model_section}, ${vdd_v} V, ${temp_c} C)
* view ${view}, option set ${option_set}
* Conditions: bench specification, sections 5.1, 5.2 and 8.2.
.lib "${model_lib}" ${model_section}
.include "${netlist}"
.temp ${temp_c}
.options reltol=${reltol} abstol=${abstol} vntol=${vntol} chgtol=${chgtol}

* supplies: VPWR and VPB at vdd, VGND and VNB at 0
VVPWR vpwr 0 ${vdd_v}
VVPB vpb 0 ${vdd_v}
VVGND vgnd 0 0
VVNB vnb 0 0

* clock: linear ramps, 0 to 100 %
VCLK ${clock_net} 0 PULSE(${clk_v1} ${clk_v2} ${clk_delay} ${clk_ramp} ${clk_ramp} ${clk_width} ${clk_period}${clk_pulses})

* data and other inputs
${input_sources}

* the cell, its storage nodes brought out as ports
XDUT ${instance_nodes} ${probed_cell}

* output load (on the sampled output, Q or GCLK; any other output carries the load of section 5.2)
CLOAD ${output_net} 0 ${load}
${other_loads}

* strike sources: double exponential (EXP with TD1 = TD2), amplitude set per strike
${strike_sources}

.end
