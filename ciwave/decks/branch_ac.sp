* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${devices}
${sources}
.control
let points = ${count}
${allocate}
let k = 0
${points}
setplot const
write ac.raw ${vectors}
.endc
.end
