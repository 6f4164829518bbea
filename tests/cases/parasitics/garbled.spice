* ring, an extraction written for the capacitance summary tests
.subckt ring in0 in1 out0 out1 vss
X0 in0__a1 net_5_5 vss__t1 rppd l=5u w=3u b=0 postsim=1
X1 net_5_5__b2 out0__c3 vss__t2 rppd l=5u w=3u b=0 postsim=1
X2 in1__a1 net_9_9 vss__t3 rppd l=5u w=3u b=0 postsim=1
X3 net_9_9 out1 vss rppd l=5u w=3u b=0 postsim=1
X4 out1__p in0__q cap_cmim l=8u w=8u
X5 out0 in1 cap_cmim l=8u w=8u
Rw0 in0 in0__a1 1.5
Rw1 in0 in0__q 0.5
Rw2 net_5_5 net_5_5__b2 0.2
Rw3 out0 out0__c3 0.7
Rw4 vss vss__t1 0.1
Rw5 vss vss__t2 0.1
Rw6 vss vss__t3 0.1
Rfloat net_7_7 0 1e15
Cw0 in0__a1 vss__t1 10f
Cw1 in0 vss 2.5f
Cw2 net_5_5__b2 vss four
Cw3 in0__q out1__p 1.25f
Cw4 out1 in0 0.75f
Cw5 net_9_9 net_5_5 0.5f
Cw6 net_7_7 vss 3f
Cw7 net_7_7 out0__c3 2f
Cw8 in1__a1 in1 0.3f
.ends ring
