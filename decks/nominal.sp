* heskew {purpose} {cell} {corner} {part}
{models}
.include {netlist}
.temp {temp}
{options}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{instances}
.tran {step} {stop}
{measures}
.end
