* pin_cap: {cell} pin {pin} with {side}, capacitance from the charge through V{pin} over the swing
.param vdd={vdd} ramp_rise=25p ramp_fall=25p cload=1f t_rise=10p t_fall=400p
.temp {temp}
.include {models}
.include {netlist}

* {solver_note}.
* rshunt (1e12 ohm from every node, at most 0.63 pA) gives a floating storage node a DC path, without which
* DLLx1 D -> Q at 5 ps and 46 fF (ss) ran on with ever smaller steps on either solver.
.options method=gear {solver} rshunt=1e12

* supplies
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* stimulus
V{pin} {pin} 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp_rise' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp_fall' 0)
{side_sources}

* cell and loads
XDUT {ports} {cell}
{loads}
.end
