Image-reject polyphase filter: output noise density at the I output from the mixer source

* The test writes level.inc beside this deck, as for irpf_ac.sp. The source resistors are
* noisy at the circuit temperature in the first copy and noiseless in the second, which
* leaves the irpf resistors alone. The densities are in V^2/Hz.
.include level.inc

* IRPF AND SOURCE
Vall0 all_emf0 0 dc 0 ac 1
Vall1 all_emf1 0 dc 0
Vall2 all_emf2 0 dc 0
Vall3 all_emf3 0 dc 0
Xall_source0 all_emf0 all_in0 source
Xall_source1 all_emf1 all_in1 source
Xall_source2 all_emf2 all_in2 source
Xall_source3 all_emf3 all_in3 source
Xall all_in0 all_in1 all_in2 all_in3 all_out0 all_out1 all_out2 all_out3 0 irpf
Call0 all_out0 0 0.25p
Call1 all_out1 0 0.25p
Call2 all_out2 0 0.25p
Call3 all_out3 0 0.25p

* IRPF ALONE
Vcell0 cell_emf0 0 dc 0 ac 1
Vcell1 cell_emf1 0 dc 0
Vcell2 cell_emf2 0 dc 0
Vcell3 cell_emf3 0 dc 0
Xcell_source0 cell_emf0 cell_in0 source noisy=0
Xcell_source1 cell_emf1 cell_in1 source noisy=0
Xcell_source2 cell_emf2 cell_in2 source noisy=0
Xcell_source3 cell_emf3 cell_in3 source noisy=0
Xcell cell_in0 cell_in1 cell_in2 cell_in3 cell_out0 cell_out1 cell_out2 cell_out3 0 irpf
Ccell0 cell_out0 0 0.25p
Ccell1 cell_out1 0 0.25p
Ccell2 cell_out2 0 0.25p
Ccell3 cell_out3 0 0.25p

.control
noise v(all_out0, all_out2) Vall0 lin 1 44meg 44meg
let total_density = onoise_spectrum^2
print total_density
noise v(cell_out0, cell_out2) Vcell0 lin 1 44meg 44meg
let irpf_density = onoise_spectrum^2
let source_density = noise1.total_density - irpf_density
print irpf_density
print source_density
.endc

.end
