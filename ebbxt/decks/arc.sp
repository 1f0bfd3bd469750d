* ${cell} arcs at corner ${corner}, input transition ${slew} ns
${models}
${options}
.temp ${temp}

Vvdd vdd 0 ${vdd}
Vvss vss 0 0

${instances}

.control
stop after ${step_limit}
tran ${step} ${stop} 0 ${max_step}
write out.raw ${vectors}
quit
.endc
.end
