* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
${circuit}
${sources}
v_line line 0 dc 0
${line_sources}
.control
${sweeps}
.endc
.end
