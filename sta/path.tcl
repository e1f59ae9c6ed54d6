# heskew path {name}
read_liberty {liberty}
read_verilog {netlist}
link_design {name}
read_sdc {constraints}

puts "heskew report rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -path_delay max -format full -digits {digits} -fields [list capacitance slew input_pins net]

puts "heskew report fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -path_delay max -format full -digits {digits} -fields [list capacitance slew input_pins net]
