* linear_playback: net {net} as {label} (subcircuit {subckt}); {driver_cell} as a ramp through its Thevenin resistance
.param slew=20p cload=0 rth=1k v0=0 v1={vdd} {pin_params}
.param ramp='slew*{ramp_per_slew}'
.include {subckt_file}

* each point runs its own tran with tmax = min(2 ps, slew/5)
.options method=gear

* driver
* a point plays one edge from the DC state at v0, because rth and every cpinN take that edge's own Liberty value.
VSRC src 0 pwl(0 {{v0}} {t_start} {{v0}} '{t_start}+ramp' {{v1}})
RTH src {driver_node} {{rth}}

* net and sink pins: {sink_list}
XNET {port_nodes} {subckt}
{sink_caps}
.end
