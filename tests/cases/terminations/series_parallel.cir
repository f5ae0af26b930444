* 33 ohm series termination, 50 ohm lossless line of 1.5 ns, 50 ohm parallel termination to ground, 2 pF probe
.subckt network pad probe
rseries pad near 33
tline near 0 probe 0 z0=50 td=1.5n
rterm probe 0 50
cprobe probe 0 2p
.ends network
