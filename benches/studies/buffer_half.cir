* BUFFER HALF
.subckt buffer_half vddbuf vload bias vss

* reference and tail
xrref vddbuf gref vss rppd w=1u l=33.59u
xmref gref gref vss vss sg13_hv_nmos w=40u l=1u ng=4
xmtail tail gref vss vss sg13_hv_nmos w=800u l=1u ng=80

* base bias replica
xrfeed vddbuf bias vss rppd w=1u l=25.03u
xqrep bias bias erep vss npn13G2 Nx=1
xrrep erep vss vss rppd w=1u l=23.08u

* base feed
xrbias1 bias b1 vss rppd w=0.5u l=41.395u
xrbias2 bias b2 vss rppd w=0.5u l=41.395u
xcin1 b1 vss cap_cmim w=57.68u l=57.68u
xcin2 b2 vss cap_cmim w=57.68u l=57.68u

* pair
xq1a c1 b1 e1 vss npn13G2 Nx=1
xq1b c1 b1 e1 vss npn13G2 Nx=1
xq2a c2 b2 e2 vss npn13G2 Nx=1
xq2b c2 b2 e2 vss npn13G2 Nx=1
xre1 e1 tail vss rppd w=4u l=0.965u
xre2 e2 tail vss rppd w=4u l=0.965u

* loads and next stage
xrl1 vload c1 vss rppd w=2u l=3.21u
xrl2 vload c2 vss rppd w=2u l=3.21u
xcl1 c1 vss cap_cmim w=51.59u l=51.59u
xcl2 c2 vss cap_cmim w=51.59u l=51.59u
.ends buffer_half

* LOAD HEADER
* The gate follows vddbuf through the detector pMOS while the sense node is
* low, so the header stays off during the ramp. The strong pMOS puts the trip
* point well above mid-rail.
.subckt load_header vddbuf vload sense vss
xmdetn gate sense vss vss sg13_hv_nmos w=1u l=1u
xmdetp gate sense vddbuf vddbuf sg13_hv_pmos w=20u l=0.45u
xmhead vload gate vddbuf vddbuf sg13_hv_pmos w=500u l=0.45u ng=50
.ends load_header

* BASE FEED COPY
* Ten times the bias resistor into a tenth of Cin, so the sense node follows
* the buffer bases with the same time constant and draws no current from them.
.subckt base_copy bias sense vss
xrcopy bias sense vss rppd w=0.5u l=416.915u
xccopy sense vss cap_cmim w=18.2u l=18.2u
.ends base_copy
