foreach lib $libs {
  read_liberty $lib
}
read_verilog $verilog
link_design $top
read_spef $spef

# report_parasitic_annotation is not in every OpenSTA build, so it is called only where it exists
if {[llength [info commands report_parasitic_annotation]]} {
  report_parasitic_annotation -report_unannotated
}

puts "wirereduce.stacheck: done"
