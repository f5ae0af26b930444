* iscorr study: ${pad} on ${network} with the output-stage gates saved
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
.save v(probe) v(pad) v(xpad.${ngate}) v(xpad.${pgate})
.option method=gear
.end
