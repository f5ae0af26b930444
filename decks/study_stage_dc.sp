* iscorr study: output stage of ${pad} with its gates held, pad swept
${header}
.include ${netlist}
${stage}
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vngate ngate 0 0
vpgate pgate 0 0
vpad pad 0 0
.option reltol=1e-6
xstage iovss iovdd pad ngate pgate ${stage_name}
.end
