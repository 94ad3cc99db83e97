read_liberty "<<liberty>>"
read_verilog "<<verilog>>"
link_design path
<<parasitics>>
read_sdc "<<sdc>>"

# json for the stages, text for the arrival at full precision
foreach edge {rise fall} {
  report_checks -from [get_pins <<start>>] -${edge}_to [get_ports <<end>>] -path_delay max \
    -format json -fields {slew cap input_pins} > "<<report>>.$edge.json"
  report_checks -from [get_pins <<start>>] -${edge}_to [get_ports <<end>>] -path_delay max \
    -fields {slew cap input_pins} -digits 6 > "<<report>>.$edge.txt"
}
report_net -digits 6 <<net>> > "<<report>>.net.txt"
<<sdf>>
