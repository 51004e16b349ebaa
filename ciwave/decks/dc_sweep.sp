* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${stage}
x1 ${ports} stage
${sources}
.control
dc ${output_source} ${output_sweep} ${input_source} ${input_sweep}
write dc.raw ${vectors}
dc ${output_source} ${output_centres} ${input_source} ${input_centres}
write centres.raw ${vectors}
.endc
.end
