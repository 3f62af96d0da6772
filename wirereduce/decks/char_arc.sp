* char_arc: {cell} {related} -> {pin} when {when}; {related} rises, then falls, in one run
* Fields in single braces are filled by wirereduce.char.arcs; .param values are altered per point.
.param vdd={vdd} slew=20p cload=1f t_rise=10p t_side=40p t_fall=400p
.temp {temp}
.include {models}
.include {netlist}
.options method=gear
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
* related pin: a straight ramp whose 10-90 % time is slew (full swing in slew/0.8)
V{related} {related} 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+slew/0.8' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+slew/0.8' 0)
{side_sources}
XDUT {ports} {cell}
CLOAD {pin} 0 {{cload}}
.end
