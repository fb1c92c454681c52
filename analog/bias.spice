* biequad bias: beta multiplier, weak-inversion ring reference, VDD/R pump reference and preset ladder

.subckt bias VDD VSS PD IREF_CP IB_RING IB_DIV IB_BUF VREF_MID VREF_LO VREF_HI

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier core
xmn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 pb nb nsrc VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs nsrc VSS VSS sky130_fd_pr__res_high_po_0p35 l={rs_length}
xmp3 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp4 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* The weak pull-up is an 8 um long PMOS (2 uA at ff and -40 C), and its gate is PD so that
* nothing flows in power-down. Longer devices hit a bin with negative PCLM at 125 C.
xsup start PD VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssense start nb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskick pb start VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switches
xoffp pb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn nb PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs start PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffg pg pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring reference core
* IB_RING has its own core in weak inversion, so it follows n kT/q ln 8 / R rather than the beta
* multiplier's 1/R squared. Low resistors come with low capacitors, which already speed the ring
* up. The n+ diffusion resistor spreads less than the poly over the corners, and its temperature
* coefficient takes back part of the kT/q rise.
xrn1 rn rn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xrn2 rp rn rsrc VSS sky130_fd_pr__nfet_01v8 L=1 W=160 nf=16 ad=23.2 as=24.65 pd=162.9 ps=173.1
xrr rsrc VSS VSS sky130_fd_pr__res_generic_nd w=1 l={ring_rs_length}

* The PMOS pair and xpring are nine times the area of a 2.5/2 um unit at the same W/L,
* because xrp3's offset reached IB_RING directly and was most of its mismatch.
xrp3 rp rp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrp4 rn rp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* ring core start-up
* rn sits only about 0.5 V up, so the sense device is as wide as xrn1 and the pull-up is two
* 8 um devices in series. Otherwise the pull-up can win and leave the kick on.
xrsup1 rstart PD rsup VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsup2 rsup PD VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsense rstart rn VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xrkick rp rstart VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring core power-down
xroffp rp pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroffn rn PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroffs rstart PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The switch holds rsrc at VSS on the power-down edge. Without it xrn2's gate pulls rsrc about
* 130 mV under VSS, and ngspice stalls as the diffusion resistor's junction comes back through
* 0.1 V forward, where the kit diode's sidewall charge has a step.
xroffr rsrc PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs
* The IB_RING diode is a stack of three L = 1 um devices, nine times the old 2/1 um area. It
* follows the ring's L = 1 um tails far closer than a single L = 3 um diode, which read 23% high
* at ff and 125 C. W = 6.28 takes back the upper devices' body effect, so the tails see 10.0 uA
* at tt.
xpring IB_RING rp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=30 nf=4 ad=4.35 as=6.525 pd=32.32 ps=46.74
xnring1 IB_RING IB_RING rdiode1 VSS sky130_fd_pr__nfet_01v8 L=1 W=6.28 nf=1 ad=1.821 as=1.821 pd=13.14 ps=13.14
xnring2 rdiode1 IB_RING rdiode2 VSS sky130_fd_pr__nfet_01v8 L=1 W=6.28 nf=1 ad=1.821 as=1.821 pd=13.14 ps=13.14
xnring3 rdiode2 IB_RING VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.28 nf=1 ad=1.821 as=1.821 pd=13.14 ps=13.14
xpdiv IB_DIV pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndiv IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf IB_BUF pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbuf IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset ladder, 20 units of 30 kOhm
xlad1 VDD hi1 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad2 hi1 hi2 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad3 hi2 hi3 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad4 hi3 hi4 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad5 hi4 hi5 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad6 hi5 hi6 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad7 hi6 VREF_HI VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad8 VREF_HI mid1 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad9 mid1 mid2 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad10 mid2 VREF_MID VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad11 VREF_MID mid3 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad12 mid3 mid4 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad13 mid4 VREF_LO VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad14 VREF_LO lo1 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad15 lo1 lo2 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad16 lo2 lo3 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad17 lo3 lo4 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad18 lo4 lo5 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad19 lo5 lo6 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xlad20 lo6 foot VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xfoot foot pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump reference
* The loop holds vx at VREF_MID across three ladder units, so IREF_CP = VDD / (6 R) and the
* product Icp x R1 follows VDD over process and temperature. A plain resistor from VDD would
* carry the diode's VGS term and would not track.
xref1 vx ref1 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xref2 ref1 ref2 VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}
xref3 ref2 VSS VSS sky130_fd_pr__res_high_po_0p35 l={unit_length}

* error amplifier
xotail otail nb VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoinp odiode vx otail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoinn pg VREF_MID otail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoload odiode odiode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xomirr pg odiode VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The 100 um2 PMOS gate at pg sets the loop's dominant pole.
xccomp VDD pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference and mirror
xpref vx pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcp IREF_CP pg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xncp IREF_CP IREF_CP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cwpb pb VSS 5f $ wire, est.
Cwnb nb VSS 5f $ wire, est.
Cwnsrc nsrc VSS 2f $ wire, est.
Cwstart start VSS 1f $ wire, est.
Cwrp rp VSS 5f $ wire, est.
Cwrn rn VSS 5f $ wire, est.
Cwrsrc rsrc VSS 2f $ wire, est.
Cwrstart rstart VSS 1f $ wire, est.
Cwpdb pdb VSS 2f $ wire, est.
Cwpg pg VSS 3f $ wire, est.
Cwvx vx VSS 3f $ wire, est.
Cwotail otail VSS 1f $ wire, est.
Cwodiode odiode VSS 1f $ wire, est.
Cwfoot foot VSS 1f $ wire, est.
Cwring IB_RING VSS 10f $ wire, est.
Cwdiv IB_DIV VSS 10f $ wire, est.
Cwbuf IB_BUF VSS 10f $ wire, est.
Cwcp IREF_CP VSS 10f $ wire, est.
Cwmid VREF_MID VSS 10f $ wire, est.
Cwlo VREF_LO VSS 10f $ wire, est.
Cwhi VREF_HI VSS 10f $ wire, est.

* ladder joints
Cwhi1 hi1 VSS 1f $ wire, est.
Cwhi2 hi2 VSS 1f $ wire, est.
Cwhi3 hi3 VSS 1f $ wire, est.
Cwhi4 hi4 VSS 1f $ wire, est.
Cwhi5 hi5 VSS 1f $ wire, est.
Cwhi6 hi6 VSS 1f $ wire, est.
Cwmid1 mid1 VSS 1f $ wire, est.
Cwmid2 mid2 VSS 1f $ wire, est.
Cwmid3 mid3 VSS 1f $ wire, est.
Cwmid4 mid4 VSS 1f $ wire, est.
Cwlo1 lo1 VSS 1f $ wire, est.
Cwlo2 lo2 VSS 1f $ wire, est.
Cwlo3 lo3 VSS 1f $ wire, est.
Cwlo4 lo4 VSS 1f $ wire, est.
Cwlo5 lo5 VSS 1f $ wire, est.
Cwlo6 lo6 VSS 1f $ wire, est.
Cwref1 ref1 VSS 1f $ wire, est.
Cwref2 ref2 VSS 1f $ wire, est.

* unit resistor of 30 kOhm at tt, the same device as the filter's R1
.param unit_length=29.2 rs_length=9.05 ring_rs_length=255
.ends bias
