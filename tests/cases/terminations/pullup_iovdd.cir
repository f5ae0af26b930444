* 10 ohm series resistor, 60 ohm lossless line of 0.5 ns, 150 ohm pull-up termination to iovdd, 1 pF probe
.subckt network pad probe
rseries pad near 10
tline near 0 probe 0 z0=60 td=0.5n
vrail rail 0 {iovdd}
rup probe rail 150
cprobe probe 0 1p
.ends network
