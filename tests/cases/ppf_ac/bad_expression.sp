* Control expression that ngspice rejects, after which the run still exits cleanly
V1 a 0 dc 1
R1 a 0 1k
.control
op
let gain = v(a) +* 2
let phase_error = 0
print phase_error
.endc
.end
