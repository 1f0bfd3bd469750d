* ${cell} arcs at corner ${corner}, input transition ${slew} ns
${models}
${options}
.temp ${temp}

${supplies}

${instances}

.control
stop after ${step_limit}
tran ${step} ${stop} 0 ${max_step}
write out.raw ${vectors}
quit
.endc
.end
