* ${title}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
${net}
x1 ${ports} ${name}
vdrive ${driver} 0 pwl(0 0 ${duration} ${vdd})
.control
tran ${step} ${stop} 0 ${maximum}
write ramp.raw ${vectors}
.endc
.end
