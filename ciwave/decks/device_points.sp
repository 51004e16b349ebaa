* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${device}
v_g g 0 dc 0 ac 0
v_d d 0 dc 0 ac 0
v_s s 0 dc 0 ac 0
v_b b 0 dc ${body}
.control
let points = ${count}
${allocate}
let k = 0
${points}
setplot const
write device.raw ${vectors}
.endc
.end
