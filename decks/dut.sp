x{dut} {ports} {cell}
v{dut} a{dut} vgnd pwl({source})
{loads}
