* ${title}
${models}
.temp ${temp}
v_low low 0 dc 0
v_high high 0 dc ${vdd}
${devices}
.control
op
${queries}
.endc
.end
