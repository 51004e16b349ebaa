* ${title}
${models}
.temp ${temp}
* A core's inner body nodes hold no junction charge, and with chgtol at 1e-20 the step
* control gives up on them where the ramp turns
.options reltol=1e-7 abstol=1e-16 vntol=1e-9 chgtol=1e-18 method=gear maxord=2
${circuit}
${sources}
${ramp_source}
.control
tran ${step} ${stop} 0 ${step}
write ramp.raw ${vectors}
.endc
.end
