* lumped load: 220 ohm to ground with 2p beside it after a 50 ohm line of 20 ps
.subckt network pad probe
tline pad 0 probe 0 z0=50 td=20p
rload probe 0 220
cload probe 0 2p
.ends network
