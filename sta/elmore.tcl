foreach lib $::env(WR_LIBS) { read_liberty $lib }
read_verilog $::env(WR_VERILOG)
link_design $::env(WR_TOP)
read_spef $::env(WR_SPEF)
create_clock -name clk -period 10000 [get_ports CLK]
set_input_transition $::env(WR_SLEW_PS) [get_ports CLK]

# report_checks is run for its delay calculation, which builds the reduced (pi-Elmore) parasitics read below
report_checks -path_delay max -format end > /dev/null

set drvr [get_pins $::env(WR_DRIVER)]
foreach edge {rise fall} {
  foreach sink $::env(WR_SINKS) {
    puts "elmore $edge $sink = [sta::find_elmore $drvr [get_pins $sink] $edge max]"
  }
  puts "pi_elmore $edge = [sta::find_pi_elmore $drvr $edge max]"
}
