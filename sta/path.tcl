# heskew path {name}
read_liberty {liberty}
read_verilog {netlist}
link_design {name}
read_sdc {constraints}

# OpenSTA's delay calculator still merges the output slew of an arc whose when is false under the tied side inputs,
# such as xnor2_1 B to Y with A low when A is tied high. So every edge that constant propagation already disables
# is disabled as a constraint too, which the delay calculator does honour.
foreach edge [sta::disabled_edges_sorted] {{
  if {{ [$edge is_disabled_constant] }} {{
    set_disable_timing $edge
  }}
}}

puts "heskew report rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -path_delay max -format full -digits {digits} -fields [list capacitance slew input_pins net]

puts "heskew report fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -path_delay max -format full -digits {digits} -fields [list capacitance slew input_pins net]
