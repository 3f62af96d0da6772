* shorted_block: block {block}, its {n_ports} ports shorted to ground, {n_sinks} current sinks inside
{params}

* tran tstep {tstep}, tstop {tstop}, tmax {tmax}, from rest at 0 s
.options method=gear

* block
{elements}

* port shorts
* the Norton current into the block at a port is -i(VN_<port>), because ngspice reports the current into the
* source's + terminal.
{port_sources}

* sinks, each its PWL (mA) out of the node, delayed by dJ and scaled by mJ
{sink_notes}
{sinks}
.end
