* ${victim} among its neighbours at corner ${corner}: ${case}
${models}
${options}
.temp ${temp}

${supplies}

${routes}

.control
stop after ${step_limit}
tran ${step} ${stop} 0 ${max_step}
write out.raw ${vectors}
quit
.endc
.end
