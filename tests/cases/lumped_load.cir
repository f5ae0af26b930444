* 15 ohm series resistor, 50 ohm lossless line of 0.1 ns, 8 pF load at the far end
.subckt network pad probe
rseries pad near 15
tline near 0 probe 0 z0=50 td=0.1n
cprobe probe 0 8p
.ends network
