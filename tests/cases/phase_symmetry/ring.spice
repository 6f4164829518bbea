* ring, a one-stage lead section written for the phase-symmetry tests
.subckt ring in0 in1 in2 in3 out0 out1 out2 out3 vss
XR0a in0__t1 net_a0_0 vss__t0 rppd l=2.625u w=3u b=0
XR0b net_a0_0__t1 out0__t1 vss__t0 rppd l=2.625u w=3u b=0
XC0_1 out1__t2 in0__t2 cap_cmim l=12.6u w=12.6u
XC0_2 out1__t3 in0__t3 cap_cmim l=12.6u w=12.6u
Rw00 in0 in0__t1 10.5
Rw01 in0__t1 in0__t2 0.25
Rw02 in0__t2 in0__t3 0.125
Rw03 in0__t1 in0__t3 0.5
Rw04 out0 out0__t1 12
Rw05 out0__t1 out0__t2 0.3
Rw06 out0__t2 out0__t3 0.2
Rw07 net_a0_0 net_a0_0__t1 5.34917
Cw00 in0__t1 vss 3.1e-15
Cw01 in0__t2 out1__t1 4e-16
Cw02 out0__t1 vss 2e-15
Cw03 out0__t2 in2__t1 5e-17
Cw04 net_f0_0 out0__t1 2e-16
Cw05 net_f0_0 vss 1.1e-15
Rfloat0 net_f0_0 0 1e15
Cw06 net_a0_0__t1 vss 7.5e-16
XR1a in1__t1 net_a1_10 vss__t1 rppd l=2.625u w=3u b=0
XR1b net_a1_10__t1 out1__t1 vss__t1 rppd l=2.625u w=3u b=0
XC1_1 out2__t2 in1__t2 cap_cmim l=12.6u w=12.6u
XC1_2 out2__t3 in1__t3 cap_cmim l=12.6u w=12.6u
Rw10 in1 in1__t1 10.5
Rw11 in1__t1 in1__t2 0.25
Rw12 in1__t2 in1__t3 0.125
Rw13 in1__t1 in1__t3 0.5
Rw14 out1 out1__t1 12
Rw15 out1__t1 out1__t2 0.3
Rw16 out1__t2 out1__t3 0.2
Rw17 net_a1_10 net_a1_10__t1 5.34917
Cw10 in1__t1 vss 3.1e-15
Cw11 in1__t2 out2__t1 4e-16
Cw12 out1__t1 vss 2e-15
Cw13 out1__t2 in3__t1 5e-17
Cw14 net_f1_7 out1__t1 2e-16
Cw15 net_f1_7 vss 1.1e-15
Rfloat1 net_f1_7 0 1e15
Cw16 net_a1_10__t1 vss 7.5e-16
XR2a net_a2_20 in2__t1 vss__t2 rppd l=2.625u w=3u b=0
XR2b net_a2_20__t1 out2__t1 vss__t2 rppd l=2.625u w=3u b=0
XC2_1 out3__t2 in2__t2 cap_cmim l=12.6u w=12.6u
XC2_2 out3__t3 in2__t3 cap_cmim l=12.6u w=12.6u
Rw20 in2 in2__t1 10.5
Rw21 in2__t1 in2__t2 0.25
Rw22 in2__t2 in2__t3 0.125
Rw23 in2__t1 in2__t3 0.5
Rw24 out2 out2__t1 12
Rw25 out2__t1 out2__t2 0.3
Rw26 out2__t2 out2__t3 0.2
Rw27 net_a2_20 net_a2_20__t1 5.34917
Cw20 in2__t1 vss 3.1e-15
Cw21 in2__t2 out3__t1 4e-16
Cw22 out2__t1 vss 2e-15
Cw23 out2__t2 in0__t1 5e-17
Cw24 net_f2_14 out2__t1 2e-16
Cw25 net_f2_14 vss 1.1e-15
Rfloat2 net_f2_14 0 1e15
Cw26 net_a2_20__t1 vss 7.5e-16
XR3a in3__t1 net_a3_30 vss__t3 rppd l=2.625u w=3u b=0
XR3b net_a3_30__t1 out3__t1 vss__t3 rppd l=2.625u w=3u b=0
XC3_1 out0__t2 in3__t2 cap_cmim l=12.6u w=12.6u
XC3_2 out0__t3 in3__t3 cap_cmim l=12.6u w=12.6u
Rw30 in3 in3__t1 10.5
Rw31 in3__t1 in3__t2 0.25
Rw32 in3__t2 in3__t3 0.125
Rw33 in3__t1 in3__t3 0.5
Rw34 out3 out3__t1 12
Rw35 out3__t1 out3__t2 0.3
Rw36 out3__t2 out3__t3 0.2
Rw37 net_a3_30 net_a3_30__t1 5.34917
Cw30 in3__t1 vss 3.1e-15
Cw31 in3__t2 out0__t1 4e-16
Cw32 out3__t1 vss 2e-15
Cw33 out3__t2 in1__t1 5e-17
Cw34 net_f3_21 out3__t1 2e-16
Cw35 net_f3_21 vss 1.1e-15
Rfloat3 net_f3_21 0 1e15
Cw36 net_a3_30__t1 vss 7.5e-16
Rw9 vss vss__t0 1.5
Rw10 vss vss__t1 1.5
Rw11 vss vss__t2 1.5
Rw12 vss vss__t3 1.5
.ends ring
