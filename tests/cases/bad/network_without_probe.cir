* network subcircuit that leaves out its probe port
.subckt network pad
rload pad 0 50
.ends network
