* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${stage}
x1 ${ports} stage
${sources}
.control
let points = ${input_count} * ${output_count}
${allocate}
let k = 0
let i = 0
while i < ${input_count}
  alter ${input_source} dc = ${input_start} + i * ${input_step}
  let j = 0
  while j < ${output_count}
    alter ${output_source} dc = ${output_start} + j * ${output_step}
${excite}
    let k = k + 1
    let j = j + 1
  end
  let i = i + 1
end
setplot const
write ac.raw ${vectors}
.endc
.end
