* ${title}
.lib "${models}" ${section}
.temp ${temp}
* ngspice's default tolerances with gear integration, as in cell_ramp.sp
.options method=gear
${cell}
x1 ${ports} ${name}
${sources}
v_input ${input} 0 pwl(0 0 1 0)
c_load ${output} 0 1f
.control
${runs}
.endc
.end
