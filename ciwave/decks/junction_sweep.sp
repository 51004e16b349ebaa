* ${title}
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
v_end end 0 dc 0
v_low low 0 dc 0
v_high high 0 dc ${vdd}
${devices}
.control
save ${saves}
dc v_end ${sweep}
write junction.raw ${vectors}
.endc
.end
