* supply_current: {cell} at {corner}; the VDD source's current through one CLK rise and fall
* Fields in single braces are filled by wirereduce.currents; .param values are altered per point:
* ramp_rise, ramp_fall (full swing of CLK's edges), t_rise, t_fall (their starts), cload (on each output).
* Side inputs held: {sides}.
.param vdd={vdd} ramp_rise=25p ramp_fall=25p t_rise=100p t_fall=500p cload=0.72f
.temp {temp}
.include {models}
.include {netlist}
* {solver_note}. rshunt (1e12 ohm from every node, at most 0.63 pA) gives a floating storage node a DC
* path, as in the characterisation decks; what it draws from VDD is constant and goes into the leakage.
.options method=gear {solver} rshunt=1e12
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
VCLK CLK 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp_rise' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp_fall' 0)
{side_sources}
XDUT {ports} {cell}
{loads}
.end
