# inverter whose function is given for its input
kind = "combinational"
footprint = "inv"

[function]
A = "!Y"
