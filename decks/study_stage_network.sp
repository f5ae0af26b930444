* iscorr study: output stage of ${pad} driven by recorded gate waveforms on ${network}
${header}
.include ${netlist}
.include ${network_file}
${stage}
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vngate ngate 0 pwl(${ngate})
vpgate pgate 0 pwl(${pgate})
xstage iovss iovdd pad ngate pgate ${stage_name}
xnet pad probe network
.save v(probe) v(pad)
.option method=gear
.end
