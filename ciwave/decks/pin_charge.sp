* ${title}
${models}
.temp ${temp}
* Gear steps, since under trapezoidal steps the source's current rings after the ramp, and meas integ sums
* evenly spaced points by Simpson's rules, which do not cancel the ringing. chgtol lies far below a pin's few
* femtocoulombs.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 method=gear
${cell}
x1 ${ports} ${name}
${sources}
${probes}
${source} ${input} 0 dc ${start} ac 0 pwl(0 ${start} ${ramp} ${end})
.control
let tau = vector(${probe_count})
let final = vector(${net_count})
let last = vector(${net_count})
let settle = 0
let charge = 0
let k = 0
${time_constants}
let settle[0] = ${count} * vecmax(tau)
let stop = ${ramp} + settle
let step = stop / 1000
tran $$&step $$&stop
meas tran charge_stop integ i(${source}) from=0 to=$$&stop
let charge[0] = charge_stop
${last}
setplot const
write pin_charge.raw charge settle
write settled.raw final last
.endc
.end
