# heskew pocv {name}
set sta_pocv_mode skew_normal
read_liberty {liberty}
read_verilog {netlist}
link_design {name}
read_sdc {constraints}

# Side inputs are tied, as in path.tcl, so the edges that constant propagation disables are disabled as constraints too
foreach edge [sta::disabled_edges_sorted] {{
  if {{ [$edge is_disabled_constant] }} {{
    set_disable_timing $edge
  }}
}}

# At quantile 1 the Cornish-Fisher term vanishes, so the arrival there is the path mean plus one sigma
foreach quantile {{{quantiles}}} {{
  set sta_pocv_quantile $quantile
  foreach edge {{rise fall}} {{
    puts "heskew report $edge quantile $quantile"
    report_checks -${{edge}}_from [get_ports in] -to [get_ports out] -path_delay max -format full -digits {digits} \
      -fields [list capacitance slew input_pins net variation]
  }}
}}
