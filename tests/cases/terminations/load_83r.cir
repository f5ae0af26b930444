* lumped load: 83 ohm to ground after a 50 ohm line of 20 ps
.subckt network pad probe
tline pad 0 probe 0 z0=50 td=20p
rload probe 0 83
.ends network
