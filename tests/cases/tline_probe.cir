* 22 ohm series resistor, 50 ohm lossless line of 1 ns, 2 pF probe at the far end
.subckt network pad probe
rseries pad near 22
tline near 0 probe 0 z0=50 td=1n
cprobe probe 0 2p
.ends network
