* iscorr study: V-t fixture of ${pad} with the output-stage gates saved
${header}
.include ${netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vc2p c2p 0 pulse(0 {vdd} 0 ${edge} ${edge} 1 2)
${enable}
xpad ${ports} ${pad}
rfixture pad fixture ${r_fixture}
vfixture fixture 0 0
.save v(pad) v(xpad.${ngate}) v(xpad.${pgate})
.option method=gear
.end
