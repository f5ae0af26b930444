* 10 ohm series resistor, 65 ohm lossless line of 0.3 ns, 5 pF probe at the far end
.subckt network pad probe
rseries pad near 10
tline near 0 probe 0 z0=65 td=0.3n
cprobe probe 0 5p
.ends network
