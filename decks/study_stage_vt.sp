* iscorr study: output stage of ${pad} driven by recorded gate waveforms into a fixture
${header}
.include ${netlist}
${stage}
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vngate ngate 0 pwl(${ngate})
vpgate pgate 0 pwl(${pgate})
xstage iovss iovdd pad ngate pgate ${stage_name}
rfixture pad fixture ${r_fixture}
vfixture fixture 0 ${v_fixture}
.save v(pad)
.option method=gear
.end
