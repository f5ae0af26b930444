* 22 ohm series resistor, 50 ohm lossless line of 1 ns, Thevenin termination of 100 ohm to iovdd and 100 ohm to ground, 2 pF probe
.subckt network pad probe
rseries pad near 22
tline near 0 probe 0 z0=50 td=1n
vrail rail 0 {iovdd}
rup probe rail 100
rdown probe 0 100
cprobe probe 0 2p
.ends network
