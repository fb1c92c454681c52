* mmd bench: the MMD clocked by a cml2cmos at 400 and 600 MHz, RATIO from the RTL MASH with the spread on, then ratios 6, 14 and 15 back to back

.option num_threads=1 method=trap klu

* Device bypass cuts the CPU time at ff by about a third. Against a run without
* it (300 ns at ff) the FB delay moved by less than 1 ps and the MMD power by 0.7%.
.option bypass=1

* XSPICE cuts trtol to 1 when bridges are present, which halves the step here
* for no gain in accuracy. We put the usual value back.
.option xtrtol=7

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=1.4 swing=0.2 rsource=400
.param f400=400e6 f600=600e6

vsup vdd 0 {vdd}
vss vss 0 0

* cml2cmos bias, one 10 uA diode per buffer as in bias
ibias400 vdd ib400 10u
xbias400 ib400 ib400 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias600 vdd ib600 10u
xbias600 ib600 ib600 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output enable through a kit buffer
voe oein 0 {vdd}
xoebuf oein vss vss vdd vdd oe sky130_fd_sc_hd__buf_2

* 400 MHz chain

* The CML source stands for the divider's output at its smallest allowed swing,
* 0.2 V a side around 1.4 V, behind 400 Ohm.
vp400 srcp400 0 sin({vcm} {swing} {f400} 0 0 0)
vn400 srcn400 0 sin({vcm} {swing} {f400} 0 0 180)
rp400 srcp400 inp400 {rsource}
rn400 srcn400 inn400 {rsource}
xbuf400 inp400 inn400 oe out400 ckin400 vdd vss ib400 cml2cmos
xclk400 out400 vss vss vdd vdd link400 sky130_fd_sc_hd__clkbuf_8
cwire400 out400 0 100f

* own supply for the MMD's power
vmmd400 vddmmd400 0 {vdd}
xmmd400 ckin400 ratio3_400 ratio2_400 ratio1_400 ratio0_400 fb400 vddmmd400 vss mmd

* PFD input as FB load
xpfd400 fb400 vss vss vdd vdd pfd400 sky130_fd_sc_hd__inv_2
cfb400 fb400 0 10f

* 600 MHz chain
vp600 srcp600 0 sin({vcm} {swing} {f600} 0 0 0)
vn600 srcn600 0 sin({vcm} {swing} {f600} 0 0 180)
rp600 srcp600 inp600 {rsource}
rn600 srcn600 inn600 {rsource}
xbuf600 inp600 inn600 oe out600 ckin600 vdd vss ib600 cml2cmos
xclk600 out600 vss vss vdd vdd link600 sky130_fd_sc_hd__clkbuf_8
cwire600 out600 0 100f

vmmd600 vddmmd600 0 {vdd}
xmmd600 ckin600 ratio3_600 ratio2_600 ratio1_600 ratio0_600 fb600 vddmmd600 vss mmd

xpfd600 fb600 vss vss vdd vdd pfd600 sky130_fd_sc_hd__inv_2
cfb600 fb600 0 10f

* logic replayed on FB's falling edge
* The RTL's RATIO words are computed by Icarus before the transient (see the
* control block) and played back by two state machines. After the logic's own
* words each chain steps through a fixed sequence of ratios 6, 14 and 15. d_cosim would run the
* same RTL live, but Icarus cannot step back when ngspice rejects a time step,
* and the "time reversal" errors that follow void the run.
afb [fb400 fb600] [fb400_d fb600_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The 200 ps stand for the clock-to-output of the logic's flip-flops.
afall400 fb400_d clock400 falling
afall600 fb600_d clock600 falling
.model falling d_inverter rise_delay=200p fall_delay=200p

alogic400 null clock400 null [r400_3 r400_2 r400_1 r400_0] sequence400
.model sequence400 d_state clk_delay=10p reset_delay=10p state_file="mmd_400.state" reset_state=0
alogic600 null clock600 null [r600_3 r600_2 r600_1 r600_0] sequence600
.model sequence600 d_state clk_delay=10p reset_delay=10p state_file="mmd_600.state" reset_state=0

aratio [r400_3 r400_2 r400_1 r400_0 r600_3 r600_2 r600_1 r600_0]
+ [word3_400 word2_400 word1_400 word0_400 word3_600 word2_600 word1_600 word0_600] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* RATIO through kit buffers
xr3_400 word3_400 vss vss vdd vdd ratio3_400 sky130_fd_sc_hd__buf_2
xr2_400 word2_400 vss vss vdd vdd ratio2_400 sky130_fd_sc_hd__buf_2
xr1_400 word1_400 vss vss vdd vdd ratio1_400 sky130_fd_sc_hd__buf_2
xr0_400 word0_400 vss vss vdd vdd ratio0_400 sky130_fd_sc_hd__buf_2
xr3_600 word3_600 vss vss vdd vdd ratio3_600 sky130_fd_sc_hd__buf_2
xr2_600 word2_600 vss vss vdd vdd ratio2_600 sky130_fd_sc_hd__buf_2
xr1_600 word1_600 vss vss vdd vdd ratio1_600 sky130_fd_sc_hd__buf_2
xr0_600 word0_600 vss vss vdd vdd ratio0_600 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* RATIO words, one state a FB period
shell iverilog -g2012 -s mmd_ratios -o mmd_ratios.vvp $ROOT/benches/mmd_ratios.sv $ROOT/benches/mmd_logic.sv $ROOT/tb/cosim/biequad_cosim.sv $ROOT/rtl/*.sv
shell vvp -n mmd_ratios.vvp

* 50 steps a cycle at 600 MHz
save v(ckin400) v(fb400) v(ratio3_400) v(ratio2_400) v(ratio1_400) v(ratio0_400) i(vmmd400) v(vddmmd400)
save v(ckin600) v(fb600) v(ratio3_600) v(ratio2_600) v(ratio1_600) v(ratio0_600) i(vmmd600) v(vddmmd600)
tran 10p 0.56u 0 33p

wrdata mmd_400.txt v(ckin400) v(fb400) v(ratio3_400) v(ratio2_400) v(ratio1_400) v(ratio0_400)
wrdata mmd_600.txt v(ckin600) v(fb600) v(ratio3_600) v(ratio2_600) v(ratio1_600) v(ratio0_600)

let draw400 = -i(vmmd400) * v(vddmmd400) * 1e3
let draw600 = -i(vmmd600) * v(vddmmd600) * 1e3
meas tran power_400_mw avg draw400 from=0.1u
meas tran power_600_mw avg draw600 from=0.1u
rusage time
.endc
.end
