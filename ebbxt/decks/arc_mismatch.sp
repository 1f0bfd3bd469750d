* ${cell} at corner ${corner} with local mismatch, ${what}, sample ${sample} with seed ${seed}
${models}
${options}
.options seed=${seed}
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
