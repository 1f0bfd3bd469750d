* ${model} of ${cell} (${device}), w=${w} l=${l} ng=${ng}, corner ${corner}
${models}
${options}
.temp ${temp}

Vd d 0 0
Vg g 0 0
X1 d g 0 0 ${model} w=${w} l=${l} ng=${ng}

.control
set appendwrite
${analyses}
quit
.endc
.end
