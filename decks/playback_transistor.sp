* iscorr transistor reference of ${pad} on ${network}
${header}
.include ${netlist}
.include ${network_file}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vc2p c2p 0 pwl(${stimulus})
${enable}
xpad ${ports} ${pad}
xnet pad probe network
.save v(probe) v(pad) i(viovdd) i(viovss)
.option method=gear
.end
