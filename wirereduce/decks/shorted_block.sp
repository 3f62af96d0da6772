* shorted_block: block {block}, its {n_ports} ports shorted to ground, {n_sinks} current sinks inside (step A2.2)
* Fields in single braces are filled by wirereduce.reduce.norton (shorted_block_deck); .param values:
* dJ (sink J's delay) and mJ (its multiplicity, flops on the node).
* Each port has a 0 V source VN_<port> from the port (+) to ground (-). ngspice's i(VN_<port>) is the current
* into its + terminal from the block, so the Norton current of the port, the current from the short into the
* block (G_px x), is -i(VN_<port>).
* Each sink ISJ draws its PWL out of its node (current from the node through the source to ground), the
* PWL's points as in its file (mA), each time shifted by dJ, times mJ.
* Transient: tstep {tstep}, tstop {tstop}, tmax {tmax}, from rest at 0 s (every sink is zero there);
* run by norton_check with these values.
{params}
{sink_notes}
.options method=gear
{elements}
{port_sources}
{sinks}
.end
