read_liberty "<<liberty>>"
read_verilog "<<netlist>>"
link_design <<top>>

# latch enables
set gates {}
foreach {cell enable} {<<latches>>} {
  foreach instance [get_cells -quiet -filter "ref_name == $cell" *] {
    lappend gates [get_pins [get_full_name $instance]/$enable]
  }
}
if {[llength $gates] == 0} {
  error "no latch in <<top>>"
}

foreach gate $gates {
  create_clock -name [get_full_name $gate] -period <<period>> $gate
}
set_output_delay 0 -clock [lindex [all_clocks] 0] [get_ports <<to>>]

# this sta dies of SIGSEGV when no path from -from reaches the -through net; the caller fails on it
report_checks -from [all_registers -level_sensitive] -through [get_nets <<through>>] -to [get_ports <<to>>] \
  -format json > "<<report>>"
