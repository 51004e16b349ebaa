* ${title}
.lib "${models}" ${section}
.temp ${temp}
* Gear integration, with the tolerances that reference.py gives
.options method=gear ${options}
${cells}
${net}
v_vpwr vpwr 0 ${vdd}
v_vgnd vgnd 0 0
${copies}
.control
${runs}
.endc
.end
