* iscorr small-signal C_comp of ${pad} with the driver off
${header}
.include ${netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
${controls}
vpad pad 0 dc 0 ac 1
xpad ${ports} ${subckt}
.end
