* linear_playback: net {net} as {label} (subcircuit {subckt}); {driver_cell} as a ramp through its Thevenin resistance
* Fields in single braces are filled by wirereduce.playback; .param values are altered per point:
* slew (10-90 % time of the source ramp), cload (added at every sink pin), cpinN (sink N's Liberty pin
* capacitance for the point's edge), rth (the driver's Thevenin resistance for that edge), v0 and v1 (the
* edge's start and end levels). Sinks: {sink_list}.
* One edge a point, not a rise and a fall in one run: the deck is linear, so each capacitor and rth hold one
* value a run, and the rise and the fall each have their own (rise_capacitance and cell_rise, fall_capacitance
* and cell_fall). A point starts from the DC state at v0, so no edge depends on an earlier one settling.
* The ramp's full swing is slew x derate / (upper - lower slew threshold) of the kit header: {ramp_per_slew} x slew.
* Each point's tran stops at t_stop = {t_start} + ramp + {settle_elmore} (rth C_tot + T_D,max): C_tot the flat net's
* capacitance with every pin's capacitance and cload, T_D,max its largest Elmore delay from the driver pin
* (R_th C_tot + T_D,j is sink j's Elmore delay from the source); in a flat run a sink not within 1 % of v1
* there fails the point.
.param slew=20p cload=0 rth=1k v0=0 v1={vdd} {pin_params}
.param ramp='slew*{ramp_per_slew}'
.include {subckt_file}
* the bench's step rule (tmax = min(2 ps, slew/5), given with each point's tran) and its integration method
.options method=gear
VSRC src 0 pwl(0 {{v0}} {t_start} {{v0}} '{t_start}+ramp' {{v1}})
RTH src {driver_node} {{rth}}
XNET {port_nodes} {subckt}
{sink_caps}
.end
