* 5 ohm series resistor, 40 ohm lossless line of 0.2 ns, 15 pF load at the far end
.subckt network pad probe
rseries pad near 5
tline near 0 probe 0 z0=40 td=0.2n
cprobe probe 0 15p
.ends network
