* char_arc: {cell} {related} -> {pin} when {when}; {related} rises, then falls, in one run
* Fields in single braces are filled by wirereduce.char.arcs; .param values are altered per point.
.param vdd={vdd} ramp_rise=25p ramp_fall=25p cload=1f t_rise=10p t_side=40p t_fall=400p
.temp {temp}
.include {models}
.include {netlist}
.options method=gear
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
* related pin: straight ramps whose full swing takes ramp_rise, ramp_fall (the input slew over the share of
* the swing between the header's slew thresholds, times its slew derate)
V{related} {related} 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp_rise' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp_fall' 0)
{side_sources}
XDUT {ports} {cell}
CLOAD {pin} 0 {{cload}}
.end
