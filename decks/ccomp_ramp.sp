* iscorr driver-off charge of ${pad} over a slow ramp
${header}
.include ${netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
${controls}
vpad pad 0 pwl(0 ${low} ${hold} ${low} ${top} ${high} ${fall} ${high} ${end} ${low})
xpad ${ports} ${subckt}
.save i(vpad)
.option method=gear
.end
