* lumped load: 100 ohm to ground with 5p beside it after a 50 ohm line of 20 ps
.subckt network pad probe
tline pad 0 probe 0 z0=50 td=20p
rload probe 0 100
cload probe 0 5p
.ends network
