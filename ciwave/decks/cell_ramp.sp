* ${title}
${models}
.temp ${temp}
.options method=gear
${cell}
x1 ${ports} ${name}
${sources}
v_${input} ${input} 0 pwl(0 0 ${ramp} ${vdd})
c_load ${output} 0 ${load}
.control
tran ${step} ${stop}
rusage all
.endc
.end
