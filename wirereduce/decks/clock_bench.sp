* clock_bench: net {net} as {label} ({kind}: subcircuit {subckt}); {driver_cell} into {n_sinks} transistor sinks
.param vdd={vdd} slew=20p cload=1f t_rise={t_rise} t_fall=200p
.param ramp='slew*{ramp_per_slew}'
{corner_lines}
{cell_includes}
.include {subckt_file}

* {solver_note}.
* rshunt (1e12 ohm from every node, at most 0.63 pA) gives a floating storage node of a sink a DC path, as in
* the characterisation decks, where DLLx1 D -> Q at 5 ps and 46 fF (ss) ran on with ever smaller steps without it.
* each point runs its own tran with tmax = min(2 ps, slew/5).
.options method=gear {solver} rshunt=1e12{tolerances}

* supplies and gate enables
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
VENA ena 0 {{vdd}}
VSE se 0 0

* driver
* CLK rests low until t_rise, so the clock gate's latch (transparent while CLK is low) holds ENA = 1 when CLK rises.
VCLK clk 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp' 0)
XDRV {driver_conns} {driver_cell}

* net
XNET {port_nodes} {subckt}

* sinks: {sink_list}
{sinks}
{sink_loads}
.end
