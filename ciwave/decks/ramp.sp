* ${title}
${models}
.temp ${temp}
* A core's inner body nodes hold no junction charge, and with chgtol at 1e-20 the step
* control gives up on them where the ramp turns
.options reltol=1e-7 abstol=1e-16 vntol=1e-9 chgtol=1e-18 method=gear maxord=2
${circuit}
${sources}
${ramp_source}
* The way up and the way down are two runs, each from its own operating point. Run as one
* ramp that turns, some junction ramps of a21oi_2 and o21ai_2 failed at the turn as timestep
* too small, and which ones changed with every maximum step and tolerance we tried.
.control
tran ${step} ${ramp_time} 0 ${step}
write up.raw ${vectors}
alter @${ramped}[pwl] = [ 0 ${stop} ${ramp_time} ${start} ]
tran ${step} ${ramp_time} 0 ${step}
write down.raw ${vectors}
.endc
.end
