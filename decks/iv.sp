* iscorr I-V sweep of ${pad} (${state})
${header}
.include ${netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
${controls}
vpad pad 0 0
.option reltol=1e-6
xpad ${ports} ${subckt}
.end
