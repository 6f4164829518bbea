* Instance of a subcircuit that is not defined
V1 a 0 dc 1
X1 a 0 nosuch
.control
op
let gain = 1
print gain
.endc
.end
