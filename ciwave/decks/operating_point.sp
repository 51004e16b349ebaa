* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${cell}
x1 ${ports} ${name}
${sources}
.control
op
${copies}
write op.raw ${vectors}
.endc
.end
