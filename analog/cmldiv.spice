* cmldiv: CML divide-by-2 with a negative-gm cell on the mid nodes
.subckt cmldiv CKP CKN IP IN QP QN MIP MIN MQP MQN NG2 NG1 NG0 IB VDD VSS

* clock input stage
* A short pair, so the ring sees little more than the bare divider did. It
* runs at 42 uA/um (gm/ID near 8.5 at tt), a gain near 5 into 1.3 kOhm, and
* the 1 mA tail can swing each load 1.3 V, so the ring's 0.18 V at ff still
* gives the gates 0.5 V with the drawn wiring. KOP follows CKP.
XKINP KON CKP KT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
XKINN KOP CKN KT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16
XRKP VDD KOP VSS sky130_fd_pr__res_high_po_1p41 l=4.4
XRKN VDD KON VSS sky130_fd_pr__res_high_po_1p41 l=4.4

* input stage tail, 1 mA from IB at the NG DAC's 5 uA/um
XKTAIL KT IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=200 nf=20 ad=29 as=31.9 pd=105.8 ps=116.4

* clock coupling
* About 250 fF against some 26 fF on each gate node once drawn, so the gates
* get 0.9 of the stage's swing and never its offset. The bias resistors are
* short to keep the coupling's time constant near 1.5 ns, because a longer one
* leaves the start-up step on the gates when the benches begin to measure.
XCCP KOP GCKP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCN KON GCKN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBP VBCK GCKP VSS sky130_fd_pr__res_high_po_0p35 l=5
XRBN VBCK GCKN VSS sky130_fd_pr__res_high_po_0p35 l=5

* reference from IB
XBREF PB IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBDIODE PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch tail reference, 40 uA into a diode that the tails mirror 12.5 to 1
XBLEG VTAIL PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XBTAIL VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* Fallback leg. The three series switches conduct only at code 0, where they
* add half again to the tail reference.
XBFALL FB1 PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBSW2 FB2 NG2 FB1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSW1 FB3 NG1 FB2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSW0 VTAIL NG0 FB3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock gate bias. An lvt replica of the clock devices on 0.3 V of resistor
* puts the latch tails about 0.3 V above VSS, which keeps them saturated while
* the clock devices still have 0.4 V of drain headroom under the data pairs.
XBCKLEG VBCK PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XBCKREP VBCK VBCK VBS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBCKRES VBS VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.5
XBCAP VSS VBCK VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* I latch loads
* Wide and long for their value, because the contact head carries most of a
* short poly resistor's mismatch, and a load offset moves the output
* crossings and the buffered duty cycle. Each load is two parallel pieces,
* drawn ABBA with its partner. Every piece has its own head, so 11.55 um
* pieces keep the value of one 5.12 um piece within 0.5% at tt, in the
* benches' models and in the kit's ngspice library from 200 to 750 uA.
XRIPA VDD MIP VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRIPB VDD MIP VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRINA VDD MIN VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRINB VDD MIN VSS sky130_fd_pr__res_high_po_2p85 l=11.55

* I latch, track on CKP
XIDP IN QN SIT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XIDN IP QP SIT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XICKT SIT GCKP TI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* I latch, hold on CKN
* Track and hold clock devices are equal now that the input stage drives the
* gates with about 0.5 V pp a side. With the ring's 0.16 V they had to be 1:3,
* because both pairs conducted through the slow zero crossing and the two
* latches ran as a ring oscillator above 1 GHz at codes 0 and 1.
XIHP IN IP SIH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XIHN IP IN SIH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XICKH SIH GCKN TI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* I latch tail, 500 uA (750 uA at code 0)
XITAIL TI VTAIL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.5

* I negative-gm pair
* Four times the old area at the same W/L, so the pair's offset, which moves
* the latch's crossings, halves while its gm and the NG range stay.
XINGP MIN MIP SING VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XINGN MIP MIN SING VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* I negative-gm tail DAC, 40 uA a step
XISW0 SING NG0 IT0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIMR0 IT0 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XISW1 SING NG1 IT1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIMR1 IT1 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
XISW2 SING NG2 IT2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XIMR2 IT2 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9

* Q latch loads, two parallel pieces each
XRQPA VDD MQP VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRQPB VDD MQP VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRQNA VDD MQN VSS sky130_fd_pr__res_high_po_2p85 l=11.55
XRQNB VDD MQN VSS sky130_fd_pr__res_high_po_2p85 l=11.55

* Q latch, track on CKN
XQDP QN IP SQT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XQDN QP IN SQT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XQCKT SQT GCKN TQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* Q latch, hold on CKP
XQHP QN QP SQH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XQHN QP QN SQH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XQCKH SQH GCKP TQ VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16

* Q latch tail
XQTAIL TQ VTAIL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.5

* Q negative-gm pair, as the I one
XQNGP MQN MQP SQNG VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XQNGN MQP MQN SQNG VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* Q negative-gm tail DAC, 40 uA a step
XQSW0 SQNG NG0 QT0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQMR0 QT0 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XQSW1 SQNG NG1 QT1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQMR1 QT1 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
XQSW2 SQNG NG2 QT2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XQMR2 QT2 IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9

.ends cmldiv
