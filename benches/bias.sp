* biequad bias bench: output currents, ladder, power and start-up from a supply ramp

.option num_threads=1 method=trap
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and power-down
* DC values set the operating points. In the transient the supply ramps up from zero, and PD
* is pulsed from 20 to 25 us so that the core restarts from its power-down state, which is
* the case that needs the start-up branch.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vlogic vlog 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdin 0 dc 0 pwl(0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0)

* power-down through a kit buffer
xpdbuf pdin VSS VSS vlog vlog pd sky130_fd_sc_hd__buf_2
vss VSS 0 0

xdut vdd VSS pd iref_cp ib_ring ib_div ib_buf vref_mid vref_lo vref_hi bias

* test mirrors, one per output
xtcp tcp iref_cp VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtring tring ib_ring VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdiv tdiv ib_div VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf tbuf ib_buf VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtcp tcp 0 0.9
vtring tring 0 0.9
vtdiv tdiv 0 0.9
vtbuf tbuf 0 0.9

* reference loads, one gate each
xgmid 0 vref_mid 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xglo 0 vref_lo 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xghi 0 vref_hi 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* operating point
op
let iref = -i(vtcp) * 1e6
let iring = -i(vtring) * 1e6
let idiv = -i(vtdiv) * 1e6
let ibuf = -i(vtbuf) * 1e6
let vlo = v(vref_lo)
let vmid = v(vref_mid)
let vhi = v(vref_hi)
let power = -v(vdd) * i(vsup) * 1e3
echo "iref_ua = $&iref"
echo "iring_ua = $&iring"
echo "idiv_ua = $&idiv"
echo "ibuf_ua = $&ibuf"
echo "vref_lo_v = $&vlo"
echo "vref_mid_v = $&vmid"
echo "vref_hi_v = $&vhi"
echo "power_mw = $&power"
set op_iref = $&iref
set op_iring = $&iring
set op_idiv = $&idiv
set op_ibuf = $&ibuf

* power-down
alter vpd dc = {vdd}
op
let ipd = -i(vsup) * 1e6
let ipdout = (-i(vtcp) - i(vtring) - i(vtdiv) - i(vtbuf)) * 1e6
echo "pd_supply_ua = $&ipd"
echo "pd_output_ua = $&ipdout"
alter vpd dc = 0

* start-up from all-zero state, then from power-down
* With trap the test sources' currents alternate by about 1% from step to step once the
* ring core has settled, so every reading is a mean over the last 0.9 us of its phase.
tran 20n 45u uic
meas tran ramp_iref avg i(vtcp) from=19u to=19.9u > meas.log
meas tran ramp_iring avg i(vtring) from=19u to=19.9u > meas.log
meas tran ramp_idiv avg i(vtdiv) from=19u to=19.9u > meas.log
meas tran ramp_ibuf avg i(vtbuf) from=19u to=19.9u > meas.log
meas tran off_iref avg i(vtcp) from=24u to=24.9u > meas.log
meas tran off_iring avg i(vtring) from=24u to=24.9u > meas.log
meas tran off_idiv avg i(vtdiv) from=24u to=24.9u > meas.log
meas tran off_ibuf avg i(vtbuf) from=24u to=24.9u > meas.log
meas tran wake_iref avg i(vtcp) from=44u to=44.9u > meas.log
meas tran wake_iring avg i(vtring) from=44u to=44.9u > meas.log
meas tran wake_idiv avg i(vtdiv) from=44u to=44.9u > meas.log
meas tran wake_ibuf avg i(vtbuf) from=44u to=44.9u > meas.log

* start-up branches, both cores
* A start node left high keeps its kick device on, which adds to that core's current.
meas tran level_start max v(xdut.start) from=44u to=44.9u > meas.log
meas tran level_rstart max v(xdut.rstart) from=44u to=44.9u > meas.log

let r1 = -ramp_iref / $op_iref * 1e6
let r2 = -ramp_iring / $op_iring * 1e6
let r3 = -ramp_idiv / $op_idiv * 1e6
let r4 = -ramp_ibuf / $op_ibuf * 1e6
let w1 = -wake_iref / $op_iref * 1e6
let w2 = -wake_iring / $op_iring * 1e6
let w3 = -wake_idiv / $op_idiv * 1e6
let w4 = -wake_ibuf / $op_ibuf * 1e6
let o1 = abs(off_iref) / $op_iref * 1e6
let o2 = abs(off_iring) / $op_iring * 1e6
let o3 = abs(off_idiv) / $op_idiv * 1e6
let o4 = abs(off_ibuf) / $op_ibuf * 1e6
let ramp_min = r1 lt r2 ? r1 : r2
let ramp_min = ramp_min lt r3 ? ramp_min : r3
let ramp_min = ramp_min lt r4 ? ramp_min : r4
let wake_min = w1 lt w2 ? w1 : w2
let wake_min = wake_min lt w3 ? wake_min : w3
let wake_min = wake_min lt w4 ? wake_min : w4
let off_max = o1 gt o2 ? o1 : o2
let off_max = off_max gt o3 ? off_max : o3
let off_max = off_max gt o4 ? off_max : o4
let start_max = level_start gt level_rstart ? level_start : level_rstart
let start_mv = start_max * 1e3
let off_ua = -off_iref * 1e6
let ok = ($op_iref gt 1) and ($op_iring gt 1) and ($op_idiv gt 1) and ($op_ibuf gt 1)
let ok = ok and (ramp_min gt 0.5) and (wake_min gt 0.5)
let started = ok * 1
let stopped = (off_max lt 0.02) * 1
let released = (start_max lt 0.2) * 1
echo "start_ratio = $&ramp_min"
echo "wake_ratio = $&wake_min"
echo "pd_ratio = $&off_max"
echo "pd_iref_ua = $&off_ua"
echo "start_node_mv = $&start_mv"
echo "started = $&started"
echo "stopped = $&stopped"
echo "released = $&released"
.endc

.end
