* ${title}
${models}
.temp ${temp}
${cell}
x1 ${ports} ${name}
${sources}
.control
let out = vector(${vector_count})
let k = 0
${vectors}
write truth.raw out
.endc
.end
