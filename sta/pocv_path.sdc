set_units -time ns -capacitance pF
create_clock -name virtual -period 1000.0
set_input_delay 0.0 -clock virtual [get_ports in]
set_output_delay 0.0 -clock virtual [get_ports out]
set_input_transition 0.2 [get_ports in]
set_load 0.002 [get_nets n1]
set_load 0.005 [get_ports out]
