nested deck for the netlist reader
* a two-level IP, a flat core and a resistor kit cell, with a continuation line
.include nested_cells.sp

vsupply vcc 0 2
rsource source rfin 50
xdut rfin out vcc 0 top
.control
* nothing here is a device
let r1 = 5
.endc
.end
