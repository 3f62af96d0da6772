* supply_current: {cell} at {corner}, the VDD source's current through one CLK rise and fall
.param vdd={vdd} ramp_rise=25p ramp_fall=25p t_rise=100p t_fall=500p cload=0.72f
.temp {temp}
.include {models}
.include {netlist}

* {solver_note}.
* rshunt gives a floating storage node a DC path as in the characterisation decks, and its constant draw
* from VDD is counted in the leakage.
.options method=gear {solver} rshunt=1e12

* supplies
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* stimulus (side inputs: {sides})
VCLK CLK 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp_rise' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp_fall' 0)
{side_sources}

* cell and loads
XDUT {ports} {cell}
{loads}
.end
