* pin_cap: {cell} pin {pin} with {side}; the pin rises, then falls; charge over swing from V{pin}
* Fields in single braces are filled by wirereduce.char.pincap; .param values are altered per point.
.param vdd={vdd} ramp_rise=25p ramp_fall=25p cload=1f t_rise=10p t_fall=400p
.temp {temp}
.include {models}
.include {netlist}
.options method=gear
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
V{pin} {pin} 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp_rise' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp_fall' 0)
{side_sources}
XDUT {ports} {cell}
{loads}
.end
