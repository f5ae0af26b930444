* iscorr playback of ${model} (${column}) on ${network}
.param iovdd=${iovdd}
.include ${network_file}
${behavioural}
vku ku 0 pwl(${ku})
vkd kd 0 pwl(${kd})
xmodel pad ku kd iscorr_model
xnet pad probe network
.save v(probe) v(pad)
.option method=gear
.end
