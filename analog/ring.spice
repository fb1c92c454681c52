* biequad three-stage differential ring
.subckt ring VCTRL B2 B1 B0 TRIM IB CKP CKN VDD VSS
* B2 to B0 pick the capacitor band. TRIM, the band code's low bit, raises every band by about
* half a band step, so the sixteen band codes interleave.

* bias filter
* Most of each tail mirrors IB, so noise on IB moves all three stages at once. The RC
* corner sits near 10 kHz, well inside the loop's bandwidth. Its time constant is about
* 13 us, so a transient that starts from anything but the operating point must set ibf.
Xrf1 IB ibf1 VSS sky130_fd_pr__res_high_po_0p35 L=100
Xrf2 ibf1 ibf2 VSS sky130_fd_pr__res_high_po_0p35 L=100
Xrf3 ibf2 ibf3 VSS sky130_fd_pr__res_high_po_0p35 L=100
Xrf4 ibf3 ibf VSS sky130_fd_pr__res_high_po_0p35 L=100
Xcf VSS ibf VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=520 nf=26
+ ad=75.4 as=78.3 pd=531.6 ps=553.8

* band decoder, shared by the three stages
* Capacitor k is switched in for every band up to k, so each lower band adds one
* and the eight bands step by equal ratios. Binary weights stepped 8% at the
* bottom and 13% at the top, where ss needs its bands.

* enable6, bands 0 to 6
Xen6_p2 enable6 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen6_p1 enable6 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen6_p0 enable6 B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen6_n2 enable6 B2 en6_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
Xen6_n1 en6_a B1 en6_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
Xen6_n0 en6_b B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* enable5, bands 0 to 5
Xen5_p2 enable5 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen5_p1 enable5 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen5_n2 enable5 B2 en5_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen5_n1 en5_a B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable4, bands 0 to 4
Xen4_p2 enable4 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen4_p1 enable4 B1 en4_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen4_p0 en4_a B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen4_n2 enable4 B2 en4_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen4_n1 en4_b B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen4_n0 en4_b B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable3, bands 0 to 3
Xen3_p enable3 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen3_n enable3 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable2, bands 0 to 2
Xen2_p2 enable2 B2 en2_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen2_p1 en2_a B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen2_p0 en2_a B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen2_n2 enable2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xen2_n1 enable2 B1 en2_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen2_n0 en2_b B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable1, bands 0 and 1
Xen1_p2 enable1 B2 en1_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen1_p1 en1_a B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xen1_n2 enable1 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xen1_n1 enable1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable0, band 0
Xen0_p2 enable0 B2 en0_a VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Xen0_p1 en0_a B1 en0_b VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Xen0_p0 en0_b B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Xen0_n2 enable0 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xen0_n1 enable0 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xen0_n0 enable0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* The crossed feedback from stage 3 to stage 1 is the loop's one inversion.
Xstage1 CKN CKP S1P S1N VCTRL enable6 enable5 enable4 enable3 enable2 enable1 enable0 TRIM ibf VDD VSS ringstage
Xstage2 S1P S1N S2P S2N VCTRL enable6 enable5 enable4 enable3 enable2 enable1 enable0 TRIM ibf VDD VSS ringstage
Xstage3 S2P S2N CKP CKN VCTRL enable6 enable5 enable4 enable3 enable2 enable1 enable0 TRIM ibf VDD VSS ringstage

* dummy divider inputs, 25 fF a side
Xdummy_1p S1P VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
Xdummy_1n S1N VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
Xdummy_2p S2P VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
Xdummy_2n S2N VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* wiring
Cw_s1p S1P VSS 4f $ wire, est.
Cw_s1n S1N VSS 4f $ wire, est.
Cw_s2p S2P VSS 4f $ wire, est.
Cw_s2n S2N VSS 4f $ wire, est.
Cw_ckp CKP VSS 4f $ wire, est.
Cw_ckn CKN VSS 4f $ wire, est.
Cw_ibf ibf VSS 20f $ wire, est.
Cw_enable0 enable0 VSS 6f $ wire, est.
Cw_enable1 enable1 VSS 6f $ wire, est.
Cw_enable2 enable2 VSS 6f $ wire, est.
Cw_enable3 enable3 VSS 6f $ wire, est.
Cw_enable4 enable4 VSS 6f $ wire, est.
Cw_enable5 enable5 VSS 6f $ wire, est.
Cw_enable6 enable6 VSS 6f $ wire, est.
Cw_trim TRIM VSS 6f $ wire, est.

.ends ring
