* clock_bench: net {net} as {label} ({kind}: subcircuit {subckt}); {driver_cell} into {n_sinks} transistor sinks
* Fields in single braces are filled by wirereduce.bench; .param values are altered per point:
* slew (10-90 % time of each CLK ramp), cload (at every sink pin), t_rise and t_fall (start of CLK's rise and
* fall). Sinks: {sink_list}.
* CLK rests low until t_rise, so the clock gate's latch (transparent while CLK is low) holds ENA = 1 when CLK
* rises; then one rise and one fall, each a straight ramp of full swing {ramp_per_slew} x slew (the kit
* header's slew thresholds and derate). Each point's tran stops at
* t_stop = t_rise + 2 (ramp + settle) with settle = {settle_ps} ps; t_fall = t_rise + ramp + settle.
* D (and SE, SI) of every sink held low, RESETN and SETN held high (inactive), outputs left open.
.param vdd={vdd} slew=20p cload=1f t_rise={t_rise} t_fall=200p
.param ramp='slew*{ramp_per_slew}'
{corner_lines}
{cell_includes}
.include {subckt_file}
* {solver_note}.
* rshunt (1e12 ohm from every node, at most 0.63 pA) gives a floating storage node of a sink a DC path, as
* in the characterisation decks of the same cells, where without it DLLx1 D -> Q at 5 ps and 46 fF (ss) ran
* on with ever smaller steps on either solver. The bench's step rule (tmax = min(2 ps, slew/5), given with
* each point's tran), its integration method and its tolerances are the same for flat, model and lumped runs;
* the noise check runs one flat point again with reltol, abstol, vntol and chgtol ten times tighter.
.options method=gear {solver} rshunt=1e12{tolerances}
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
VENA ena 0 {{vdd}}
VSE se 0 0
VCLK clk 0 pwl(0 0 {{t_rise}} 0 '{{t_rise}}+ramp' {{vdd}} {{t_fall}} {{vdd}} '{{t_fall}}+ramp' 0)
XDRV {driver_conns} {driver_cell}
XNET {port_nodes} {subckt}
{sinks}
{sink_loads}
.end
