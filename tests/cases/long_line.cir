* 47 ohm series resistor, 75 ohm lossless line of 0.5 ns, 10 pF probe at the far end
.subckt network pad probe
rseries pad near 47
tline near 0 probe 0 z0=75 td=0.5n
cprobe probe 0 10p
.ends network
