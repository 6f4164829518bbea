* one lead stage, 1 kohm arms and 300 fF groups
.subckt one_stage in0 in1 in2 in3 out0 out1 out2 out3 vss
XR0a in0 m0 vss rppd w=3u l=5.52u b=0 m=1
XR0b m0 out0 vss rppd w=3u l=5.52u b=0 m=1
XC0_1 out1 in0 cap_cmim w=8.11u l=8.11u m=1
XC0_2 out1 in0 cap_cmim w=8.11u l=8.11u m=1
XC0_3 out1 in0 cap_cmim w=8.11u l=8.11u m=1
XR1a in1 m1 vss rppd w=3u l=5.52u b=0 m=1
XR1b m1 out1 vss rppd w=3u l=5.52u b=0 m=1
XC1_1 out2 in1 cap_cmim w=8.11u l=8.11u m=1
XC1_2 out2 in1 cap_cmim w=8.11u l=8.11u m=1
XC1_3 out2 in1 cap_cmim w=8.11u l=8.11u m=1
XR2a in2 m2 vss rppd w=3u l=5.52u b=0 m=1
XR2b m2 out2 vss rppd w=3u l=5.52u b=0 m=1
XC2_1 out3 in2 cap_cmim w=8.11u l=8.11u m=1
XC2_2 out3 in2 cap_cmim w=8.11u l=8.11u m=1
XC2_3 out3 in2 cap_cmim w=8.11u l=8.11u m=1
XR3a in3 m3 vss rppd w=3u l=5.52u b=0 m=1
XR3b m3 out3 vss rppd w=3u l=5.52u b=0 m=1
XC3_1 out0 in3 cap_cmim w=8.11u l=8.11u m=1
XC3_2 out0 in3 cap_cmim w=8.11u l=8.11u m=1
XC3_3 out0 in3 cap_cmim w=8.11u l=8.11u m=1
XD0 vss vss cap_cmim w=8.11u l=8.11u m=1
.ends one_stage
