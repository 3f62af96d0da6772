* char_arc: {cell} {related} -> {pin} ({timing_type}), when {when}
.param vdd={vdd} ramp_rise=25p ramp_fall=25p cload=1f {starts}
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
{sources}

* cell and load
XDUT {ports} {cell}
CLOAD {pin} 0 {{cload}}
.end
