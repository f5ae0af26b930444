* iscorr I-V at chosen pad voltages for ${pad} (${state})
${header}
.include ${netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
${controls}
vindex index 0 0
rindex index 0 1g
bpad drive 0 V = pwl(v(index), ${points})
vpad drive pad 0
.option reltol=1e-6
xpad ${ports} ${subckt}
.end
