* 50 ohm load under another subcircuit name than the check asks for
.subckt load pad probe
rload pad 0 50
rprobe pad probe 1
.ends load
