# OpenSTA as the Elmore peer (architecture section 6.1, R3): the Elmore delay and the driver's pi-model
# that OpenSTA builds from a net's SPEF, for wirereduce/reduce/elmore.py to compare with its own.
# Inputs by environment: WR_LIBS (Liberty files, space-separated), WR_VERILOG, WR_TOP, WR_SPEF,
# WR_DRIVER (driver pin, INST/PIN), WR_SINKS (sink pins, space-separated), WR_SLEW_PS.
# Prints, per edge: "elmore EDGE SINK = SECONDS" for each sink and "pi_elmore EDGE = C2 RPI C1" (F, ohm, F).
foreach lib $::env(WR_LIBS) { read_liberty $lib }
read_verilog $::env(WR_VERILOG)
link_design $::env(WR_TOP)
read_spef $::env(WR_SPEF)
create_clock -name clk -period 10000 [get_ports CLK]
set_input_transition $::env(WR_SLEW_PS) [get_ports CLK]
# the reduced (pi-Elmore) parasitics exist once delays are calculated
report_checks -path_delay max -format end > /dev/null
set drvr [get_pins $::env(WR_DRIVER)]
foreach edge {rise fall} {
  foreach sink $::env(WR_SINKS) {
    puts "elmore $edge $sink = [sta::find_elmore $drvr [get_pins $sink] $edge max]"
  }
  puts "pi_elmore $edge = [sta::find_pi_elmore $drvr $edge max]"
}
