* one phase pair of a one-stage section, written for the capacitance summary tests
.subckt ring in0 in1 out0 out1 vss
XR0_1a in0 m0_1 vss rppd w=3u l=5u b=0 m=1
XR0_1b m0_1 out0 vss rppd w=3u l=5u b=0 m=1
XR1_1a in1 m1_1 vss rppd w=3u l=5u b=0 m=1
XR1_1b m1_1 out1 vss rppd w=3u l=5u b=0 m=1
XC0_1_1 out1 in0 cap_cmim w=8u l=8u m=1
XC1_1_1 out0 in1 cap_cmim w=8u l=8u m=1
.ends ring
