* 27 ohm series resistor, 60 ohm lossless line of 0.15 ns, 3 pF probe at the far end
.subckt network pad probe
rseries pad near 27
tline near 0 probe 0 z0=60 td=0.15n
cprobe probe 0 3p
.ends network
