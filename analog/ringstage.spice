* biequad ring delay stage
.subckt ringstage INP INN OUTP OUTN VCTRL EN6 EN5 EN4 EN3 EN2 EN1 EN0 TRIM IB VDD VSS

* input pair
Xpair_p OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.2 ps=61.7
Xpair_n OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.2 ps=61.7

* tail, fixed part mirrored from IB
Xtail_fix tail IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=92 nf=10
+ ad=13.3 as=16 pd=94.9 ps=114

* tail, control part
* VCTRL reaches the tail through two mirrors. The input device then works with about
* a volt of drain headroom, where on the tail node itself it would sit in triode.
Xvi pctl VCTRL vis VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
Xrvi vis VSS VSS sky130_fd_pr__res_high_po_0p35 L=8
Xpdiode pctl pctl VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
Xpmirror nctl pctl VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
Xndiode nctl nctl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
Xtail_ctl tail nctl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=13.4 nf=1
+ ad=3.89 as=3.89 pd=27.4 ps=27.4

* tail, coarse trim
* TRIM adds about 10.7% to both tail parts, which raises the frequency by about half a band
* step and keeps K/f nearly as it was. The switch sits on the drain side, so toggling it never
* kicks the filtered IB node.
Xtrim_fix trim_drain IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=9.8 nf=2
+ ad=1.42 as=2.84 pd=10.4 ps=20.8
Xtrim_ctl trim_drain nctl VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.43 nf=1
+ ad=0.415 as=0.415 pd=3.44 ps=3.44
Xtrim_switch tail TRIM trim_drain VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 $ 30 mV at 62 uA
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, diode and cross-coupled
* The loads are wide on purpose. A smaller load swings further as the current rises,
* which pulls the tail into triode at ss and flattens the tuning curve.
Xdiode_p OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.7 ps=82.3
Xdiode_n OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.7 ps=82.3
Xcross_p OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2
Xcross_n OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2

* band capacitors
* Capacitor k is switched in for bands 0 to k (EN0 to EN6 from the ring's decoder),
* so band 7 carries none. Each switch has 0.14 um of width for every fF, about 12 ps.
Xcap_0p OUTP plate_0p sky130_fd_pr__cap_mim_m3_1 W=5.90 L=5.90 $ 73.3 fF
Xsw_0p plate_0p EN0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10.3 nf=1
+ ad=2.99 as=2.99 pd=21.2 ps=21.2
Xcap_0n OUTN plate_0n sky130_fd_pr__cap_mim_m3_1 W=5.90 L=5.90
Xsw_0n plate_0n EN0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10.3 nf=1
+ ad=2.99 as=2.99 pd=21.2 ps=21.2
Xcap_1p OUTP plate_1p sky130_fd_pr__cap_mim_m3_1 W=5.61 L=5.61 $ 66.4 fF
Xsw_1p plate_1p EN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9.3 nf=1
+ ad=2.7 as=2.7 pd=19.2 ps=19.2
Xcap_1n OUTN plate_1n sky130_fd_pr__cap_mim_m3_1 W=5.61 L=5.61
Xsw_1n plate_1n EN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9.3 nf=1
+ ad=2.7 as=2.7 pd=19.2 ps=19.2
Xcap_2p OUTP plate_2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ 60 fF
Xsw_2p plate_2p EN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.4 nf=1
+ ad=2.44 as=2.44 pd=17.4 ps=17.4
Xcap_2n OUTN plate_2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
Xsw_2n plate_2n EN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.4 nf=1
+ ad=2.44 as=2.44 pd=17.4 ps=17.4
Xcap_3p OUTP plate_3p sky130_fd_pr__cap_mim_m3_1 W=5.06 L=5.06 $ 54.3 fF
Xsw_3p plate_3p EN3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.6 nf=1
+ ad=2.2 as=2.2 pd=15.8 ps=15.8
Xcap_3n OUTN plate_3n sky130_fd_pr__cap_mim_m3_1 W=5.06 L=5.06
Xsw_3n plate_3n EN3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.6 nf=1
+ ad=2.2 as=2.2 pd=15.8 ps=15.8
Xcap_4p OUTP plate_4p sky130_fd_pr__cap_mim_m3_1 W=4.80 L=4.80 $ 49.1 fF
Xsw_4p plate_4p EN4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.9 nf=1
+ ad=2 as=2 pd=14.4 ps=14.4
Xcap_4n OUTN plate_4n sky130_fd_pr__cap_mim_m3_1 W=4.80 L=4.80
Xsw_4n plate_4n EN4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.9 nf=1
+ ad=2 as=2 pd=14.4 ps=14.4
Xcap_5p OUTP plate_5p sky130_fd_pr__cap_mim_m3_1 W=4.56 L=4.56 $ 44.4 fF
Xsw_5p plate_5p EN5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=1
+ ad=1.8 as=1.8 pd=13 ps=13
Xcap_5n OUTN plate_5n sky130_fd_pr__cap_mim_m3_1 W=4.56 L=4.56
Xsw_5n plate_5n EN5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=1
+ ad=1.8 as=1.8 pd=13 ps=13
Xcap_6p OUTP plate_6p sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 $ 40.2 fF
Xsw_6p plate_6p EN6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=1
+ ad=1.62 as=1.62 pd=11.8 ps=11.8
Xcap_6n OUTN plate_6n sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33
Xsw_6n plate_6n EN6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=1
+ ad=1.62 as=1.62 pd=11.8 ps=11.8

* wiring
Cw_outp OUTP VSS 3f $ wire, est.
Cw_outn OUTN VSS 3f $ wire, est.
Cw_tail tail VSS 2f $ wire, est.
Cw_pctl pctl VSS 1f $ wire, est.
Cw_nctl nctl VSS 1f $ wire, est.
Cw_trim_drain trim_drain VSS 1f $ wire, est.

.ends ringstage
