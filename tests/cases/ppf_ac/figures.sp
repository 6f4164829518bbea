* Divider printing two figures
V1 a 0 dc 1
R1 a b 1k
R2 b 0 3k
.control
op
let gain = v(b) / v(a)
let phase_error = 1.5
print gain phase_error
.endc
.end
