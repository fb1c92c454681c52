* cml2cmos: CML to CMOS clock buffer with a glitch-free output gate

* Master-slave flip-flop on the falling edge of CK (CKB is its complement)
.subckt cml2cmos_dffn D Q CK CKB VDD VSS

* master, open while CK is high
xmtn D CK master VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp D CKB master VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin masterb master VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip masterb master VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmfn masterf masterb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp masterf masterb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhn masterf CKB master VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp masterf CK master VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while CK is low
xstn masterb CKB slave VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstp masterb CK slave VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin Q slave VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsip Q slave VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsfn slavef Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfp slavef Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshn slavef CK slave VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshp slavef CKB slave VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

Cwmaster master VSS 0.5f $ wire, est.
Cwslave slave VSS 0.5f $ wire, est.
Cwq Q VSS 1f $ wire, est.
.ends cml2cmos_dffn

* Two-input NAND with the output driver behind it
.subckt cml2cmos_gate A B Y VDD VSS
xnp1 gated A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnp2 gated B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnn1 gated A stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnn2 stack B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn Y gated VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdp Y gated VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Cwgated gated VSS 1f $ wire, est.
Cwstack stack VSS 0.3f $ wire, est.
.ends cml2cmos_gate

.subckt cml2cmos INP INN OE OUT OUTF VDD VSS IB

* tails from IB, 100 uA each
xta tail_a IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtb tail_b IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* amplifier A, output follows INP
xa1 mirror_a INP tail_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 amp_p INN tail_a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 mirror_a mirror_a VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa4 amp_p mirror_a VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* amplifier B, output follows INN
xb1 mirror_b INN tail_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 amp_n INP tail_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 mirror_b mirror_b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb4 amp_n mirror_b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Each amplifier output is AC-coupled into an inverter whose gate rests at
* the switching point of a shorted replica. The inverter then cuts the
* amplifier's swing at its own mean, wherever the tail node and the CML
* common mode put that swing. The 50 fF caps keep most of the swing against
* the inverter gates.
xca amp_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb amp_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* About 6 kOhm makes a 0.4 ns bias time constant. The gates then settle
* within two periods of the divider's start, so the OE synchronizer clears
* its power-up state before OE rises. A 0.8 ns constant missed that at ss.
xba gate_p trip VSS sky130_fd_pr__res_high_po_0p35 l=7
xbb gate_n trip VSS sky130_fd_pr__res_high_po_0p35 l=7

* replica, sized as the inverters
xrn trip trip VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrp trip trip VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58

* The pfet of 3 um against 1 um centres the duty cycle at tt. With 2 um the
* mid nodes rose late into the keeper and the clock inverters, and OUT
* showed 51.0%.
xi1n mid_n gate_p VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi1p mid_n gate_p VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58
xi2n mid_p gate_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xi2p mid_p gate_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58

* The keeper averages the two sides, which both sit above their own mean for
* a little more than half a period. It stays at about half the inverters'
* drive, because a keeper as strong as the inverters latches.
xk1n mid_n mid_p VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1p mid_n mid_p VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xk2n mid_p mid_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2p mid_p mid_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58

* clock and its complement
xc1n clk mid_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1p clk mid_n VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xc2n clkb mid_p VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p clkb mid_p VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* OE synchronizer, two stages on the falling edge of clk
xs1 OE sync clk clkb VDD VSS cml2cmos_dffn
xs2 sync enable clk clkb VDD VSS cml2cmos_dffn

* Gated and free outputs. The free gate has its second input tied high so
* that both paths see the same delay and the same load on clk.
xgo clk enable OUT VDD VSS cml2cmos_gate
xgf clk VDD OUTF VDD VSS cml2cmos_gate

Cwtaila tail_a VSS 1f $ wire, est.
Cwtailb tail_b VSS 1f $ wire, est.
Cwmira mirror_a VSS 1f $ wire, est.
Cwmirb mirror_b VSS 1f $ wire, est.
Cwampp amp_p VSS 1f $ wire, est.
Cwampn amp_n VSS 1f $ wire, est.
Cwgatep gate_p VSS 1f $ wire, est.
Cwgaten gate_n VSS 1f $ wire, est.
Cwtrip trip VSS 1f $ wire, est.
Cwmidn mid_n VSS 1f $ wire, est.
Cwmidp mid_p VSS 1f $ wire, est.
Cwclk clk VSS 3f $ wire, est.
Cwclkb clkb VSS 2f $ wire, est.
Cwen enable VSS 1f $ wire, est.
Cwout OUT VSS 3f $ wire, est.
Cwoutf OUTF VSS 3f $ wire, est.
.ends cml2cmos
