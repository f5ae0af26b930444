* 33 ohm series resistor, 50 ohm lossless line of 2 ns, 150 ohm far-end termination to ground, 1 pF probe
.subckt network pad probe
rseries pad near 33
tline near 0 probe 0 z0=50 td=2n
rterm probe 0 150
cprobe probe 0 1p
.ends network
