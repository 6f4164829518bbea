* Figure printed as a complex number
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
.ac lin 1 100k 100k
.control
run
let gain = v(b) / v(a)
print gain
.endc
.end
