# OpenSTA reads one net's parasitics (wirereduce/stacheck.py).
# Set before sourcing: libs (a list of Liberty files), verilog, top, spef.
# Steps: read_liberty each library; read_verilog; link_design; read_spef; report_parasitic_annotation
# where this OpenSTA has it.

foreach lib $libs {
  read_liberty $lib
}
read_verilog $verilog
link_design $top
read_spef $spef
if {[llength [info commands report_parasitic_annotation]]} {
  report_parasitic_annotation -report_unannotated
}
puts "wirereduce.stacheck: done"
