* ${title}
${models}
.temp ${temp}
* ngspice's default tolerances with gear integration, where a characteriser's deck starts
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
