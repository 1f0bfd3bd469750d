* output stage of ${cell}, small-signal capacitance at ${frequency} Hz, corner ${corner}
${models}
${options}
.temp ${temp}

Vsupply supply 0 ${supply}
Vg g 0 dc 0 ac 0
Vd d 0 dc 0 ac 0
${devices}

.control
set appendwrite
${analyses}
quit
.endc
.end
