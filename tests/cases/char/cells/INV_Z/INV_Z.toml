# inverter whose function is given for a pin it does not have
kind = "combinational"
footprint = "inv"

[function]
Y = "!A"
Z = "!A"
