quad: divider and I/Q buffers at 600 MHz from the three-stage ring, quadrature, duty, skew and OE gate
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog/bias.spice
.include analog/ring.spice
.option num_threads=1 method=trap klu

.csparam supply={vdd}

* OE edges, away from the clock grid
.param toe_on=10.37n toe_off=30.71n

* One supply for the ring, divider, buffers and MMD, as in the loop. The
* buffers hang on a zero-volt meter for their power.
vdda vdda 0 {vdd}
vmeter_buf vdda vbuf 0
vdig vdig 0 {vdd}

* bias block, as in the loop
xbias vdda 0 0 iref_cp ib_ring ib_div ib_buf vref_mid vref_lo vref_hi bias

* band, trim, NG code 4, ratio 12 and OE through kit buffers
vb2 b2_src 0 0
vb1 b1_src 0 0
vb0 b0_src 0 0
vtrim trim_src 0 0
xbb2 b2_src 0 0 vdig vdig b2 sky130_fd_sc_hd__buf_2
xbb1 b1_src 0 0 vdig vdig b1 sky130_fd_sc_hd__buf_2
xbb0 b0_src 0 0 vdig vdig b0 sky130_fd_sc_hd__buf_2
xbtrim trim_src 0 0 vdig vdig trim sky130_fd_sc_hd__buf_2
vng2 ng2_src 0 {vdd}
vng1 ng1_src 0 0
vng0 ng0_src 0 0
xbng2 ng2_src 0 0 vdig vdig ng2 sky130_fd_sc_hd__buf_2
xbng1 ng1_src 0 0 vdig vdig ng1 sky130_fd_sc_hd__buf_2
xbng0 ng0_src 0 0 vdig vdig ng0 sky130_fd_sc_hd__buf_2
vratio_hi ratio_hi 0 {vdd}
vratio_lo ratio_lo 0 0
xbr3 ratio_hi 0 0 vdig vdig ratio3 sky130_fd_sc_hd__buf_2
xbr2 ratio_hi 0 0 vdig vdig ratio2 sky130_fd_sc_hd__buf_2
xbr1 ratio_lo 0 0 vdig vdig ratio1 sky130_fd_sc_hd__buf_2
xbr0 ratio_lo 0 0 vdig vdig ratio0 sky130_fd_sc_hd__buf_2
voe oe_src 0 pwl(0 0 {toe_on} 0 {toe_on+100p} {vdd} {toe_off} {vdd} {toe_off+100p} 0)
xboe oe_src 0 0 vdig vdig oe sky130_fd_sc_hd__buf_2

* ring, VCTRL set by the search below
vctrl vctrl 0 0.9
xring vctrl b2 b1 b0 trim ib_ring ckp ckn vdda 0 ring
cwckp ckp 0 5f
cwckn ckn 0 5f

* divider and coils
xdiv ckp ckn ip in qp qn mip min mqp mqn ng2 ng1 ng0 ib_div vdda 0 cmldiv
xcoil_ip ip mip 0 coil
xcoil_in in min 0 coil
xcoil_qp qp mqp 0 coil
xcoil_qn qn mqn 0 coil

* The latch loop is exactly symmetric at the operating point, so a short
* current pulse on IP starts it.
ikick ip 0 pulse(0 100u 0.2n 20p 20p 200p 1)

* buffers
xbuf_i ip in oe clki fbi vbuf 0 ib_buf cml2cmos
xbuf_q qp qn oe clkq fbq vbuf 0 ib_buf cml2cmos

* link clock loads
xload_i clki 0 0 vdig vdig linki sky130_fd_sc_hd__clkbuf_8
xload_q clkq 0 0 vdig vdig linkq sky130_fd_sc_hd__clkbuf_8
cwire_i clki 0 100f
cwire_q clkq 0 100f

* MMD on I, and the copy of its CKIN load on Q
xmmd fbi ratio3 ratio2 ratio1 ratio0 fb vdda 0 mmd
cfb fb 0 10f
cwfbi fbi 0 5f
xdummy_n dummy_q fbq 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_p dummy_q fbq vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdummy fbq 0 7f
cdummy_out dummy_q 0 3f

* ring start-up kick
.ic v(xring.s1p)=1.3 v(xring.s1n)=0.9

.control
set num_threads=1

* VCTRL search for a 1.2 GHz ring: step the band at VREF_MID until the
* frequency crosses the target, then secant steps on VCTRL, 12 ns runs.
* After the first run, each run ends at the ring's tenth rise for a frequency
* 10% under the lower of the last one and the target, and is run again for
* the full 12 ns where that rise is missing. The points of a run do not
* depend on its length except in its last steps, so fgot stays exactly as
* with 12 ns. A pause and resume would not do, because the steps after a
* resume differ slightly from an unbroken run's.
* The trim stays off unless band 7 falls short. The walk starts at band 5,
* which runs under 1.2 GHz at tt and ss, to save a run there.
* State lives in the const plot, which survives each run's destroy.
setplot const
let vsup = supply
let ftarget = 1.2e9
let band = 5
let trim = 0
let vc = 0.5*vsup
let direction = 0
let walking = 1
let fprev = 0
let vprev = 0
let tries = 0
let searching = 1
let fgot = 0
let fnext = 0
while const.searching > 0
  let bit2 = floor(const.band/4)
  let bit1 = floor(const.band/2) - 2*bit2
  let bit0 = const.band - 2*floor(const.band/2)
  let level2 = bit2*const.vsup
  let level1 = bit1*const.vsup
  let level0 = bit0*const.vsup
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  let level = const.trim*const.vsup
  alter vtrim dc = $&level
  let level = const.vc
  alter vctrl dc = $&level
  let trun = 12e-9
  if const.fnext > 0
    let trun = 0.6e-9 + 10/const.fnext
  end
  if trun > 12e-9
    let trun = 12e-9
  end
  save v(ckp) v(ckn)
  tran 15p $&trun 0 15p

  * rerun where the tenth rise is not in by three steps before the end
  let n = length(time)
  let sck = (v(ckp) - v(ckn)) gt 0
  let early = time[1,n-1] lt time[n-1] - 45e-12
  let nrise = floor(mean(sck[1,n-1]*(1 - sck[0,n-2])*early)*(n - 1) + 0.5)
  if nrise < 10 & trun < 12e-9
    destroy all
    save v(ckp) v(ckn)
    tran 15p 12n 0 15p
  end
  let vck = v(ckp) - v(ckn)
  meas tran tc1 when vck=0 rise=3
  meas tran tc2 when vck=0 rise=9
  let const.fgot = 6/(tc2 - tc1)
  let const.fnext = const.fgot/1.1
  if const.fgot > const.ftarget
    let const.fnext = const.ftarget/1.1
  end
  destroy all
  let const.tries = const.tries + 1
  let above = const.fgot gt const.ftarget

  if const.walking > 0
    * band walk
    let step = 1 - 2*above
    if const.direction = 0
      let const.direction = step
    end
    let stop = (step ne const.direction) | (const.band + step lt 0) | (const.band + step gt 7)
    if stop > 0 & step = 1 & const.band = 7 & const.trim = 0
      let const.trim = 1
      let stop = 0
      let step = 0
    end
    if stop > 0
      let const.walking = 0
      let const.fprev = const.fgot
      let const.vprev = const.vc
      let const.vc = const.vc + ln(const.ftarget/const.fgot)/0.2
    else
      let const.band = const.band + step
    end
  else
    * secant on VCTRL
    if abs(const.fgot/const.ftarget - 1) < 0.003 | const.tries > 14
      let const.searching = 0
    else
      let slope = ln(const.fgot/const.fprev)/(const.vc - const.vprev)
      let const.fprev = const.fgot
      let const.vprev = const.vc
      let const.vc = const.vc + ln(const.ftarget/const.fgot)/slope
    end
  end
  if const.vc > const.vsup
    let const.vc = const.vsup
  end
  if const.vc < 0.1
    let const.vc = 0.1
  end
end
let fring = const.fgot*1e-9
let vctrl_found = const.vc
let band_found = const.band
let trim_found = const.trim
echo "ring at $&fring GHz in band $&band_found, trim $&trim_found, with VCTRL $&vctrl_found V"

* main run
save v(ckp) v(ckn) v(xdiv.gckp) v(ip) v(in) v(qp) v(qn) v(clki) v(clkq) v(fbi) v(fbq) v(oe) i(vmeter_buf)
tran 10p 37n 0 10p

let vsup = const.vsup
let half = vsup/2
let quiet = 0.1*vsup

* quadrature of the CML outputs
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran ti1 when vi=0 rise=1 td=16n
meas tran ti9 when vi=0 rise=9 td=16n
meas tran tq1 when vq=0 rise=1 td=$&ti1
meas tran tq9 when vq=0 rise=1 td=$&ti9
let period = (ti9 - ti1)/8
let lag = (tq1 - ti1 + tq9 - ti9)/2
let error = abs(360*(lag/period - 0.25))

* ring swing at the divider's input
meas tran ckhi max v(ckp) from=16n to=28n
meas tran cklo min v(ckp) from=16n to=28n
let swing = 1000*(ckhi - cklo)

* swing at the clock pairs' gates
meas tran gatehi max v(xdiv.gckp) from=16n to=28n
meas tran gatelo min v(xdiv.gckp) from=16n to=28n
let gate_swing = 1000*(gatehi - gatelo)

* buffered duty cycle, I
meas tran ri1 when v(clki)=$&half rise=1 td=16n
meas tran ri5 when v(clki)=$&half rise=5 td=16n
meas tran ri9 when v(clki)=$&half rise=9 td=16n
meas tran fi1 when v(clki)=$&half fall=1 td=$&ri1
meas tran fi5 when v(clki)=$&half fall=1 td=$&ri5
let duty_i = 100*(fi1 - ri1 + fi5 - ri5)/2/((ri9 - ri1)/8)

* buffered duty cycle, Q
meas tran rq1 when v(clkq)=$&half rise=1 td=$&ri1
meas tran rq5 when v(clkq)=$&half rise=1 td=$&ri5
meas tran rq9 when v(clkq)=$&half rise=1 td=$&ri9
meas tran fq1 when v(clkq)=$&half fall=1 td=$&rq1
meas tran fq5 when v(clkq)=$&half fall=1 td=$&rq5
let duty_q = 100*(fq1 - rq1 + fq5 - rq5)/2/((rq9 - rq1)/8)

let duty_lo = duty_i
let duty_hi = duty_q
if duty_q < duty_i
  let duty_lo = duty_q
  let duty_hi = duty_i
end

* Buffered I/Q skew: Q's rising and falling edges against a quarter period
* after I's, two edges each
let bperiod = (ri9 - ri1)/8
let skew_rise = abs(360*((rq1 - ri1 + rq5 - ri5)/2/bperiod - 0.25))
meas tran fq1b when v(clkq)=$&half fall=1 td=$&fi1
meas tran fq5b when v(clkq)=$&half fall=1 td=$&fi5
let skew_fall = abs(360*((fq1b - fi1 + fq5b - fi5)/2/bperiod - 0.25))

* delay from the CML crossing to OUT and OUTF, I
meas tran di_out when v(clki)=$&half rise=1 td=$&ti1
meas tran di_outf when v(fbi)=$&half rise=1 td=$&ti1
let delay_out = 1e12*(di_out - ti1)
let delay_outf = 1e12*(di_outf - ti1)

* buffer supply, both instances with their loads
meas tran ibuf avg i(vmeter_buf) from=16n to=28n
let power = 1000*ibuf*vsup/2

* OE edges as the buffers see them
meas tran oe_on when v(oe)=$&half rise=1
meas tran oe_off when v(oe)=$&half fall=1
let gate_ok = 1

* OE low holds OUT low while OUTF runs
meas tran fbi_pre when v(fbi)=$&half rise=2 td=4n
meas tran fbq_pre when v(fbq)=$&half rise=2 td=4n
let post_start = oe_off + 1e-9
meas tran fbi_post when v(fbi)=$&half rise=2 td=$&post_start
meas tran fbq_post when v(fbq)=$&half rise=2 td=$&post_start
if fbi_pre > oe_on
  let gate_ok = 0
end
if fbq_pre > oe_on
  let gate_ok = 0
end
if fbi_post < post_start
  let gate_ok = 0
end
if fbq_post < post_start
  let gate_ok = 0
end

* First and last OUT pulses, I then Q. OUT is judged quiet from 8 ns, once
* the ring runs and the OE synchronizer has clocked out its power-up state,
* which can let a pulse or two through up to about 6 ns.
let tolerance = 0.03*period
let latency = 3*period
foreach out clki clkq
  meas tran steady_rise when v($out)=$&half rise=1 td=16n
  meas tran steady_fall when v($out)=$&half fall=1 td=$&steady_rise
  let width_lo = steady_fall - steady_rise - tolerance
  let width_hi = steady_fall - steady_rise + tolerance
  meas tran first_rise when v($out)=$&half rise=1 td=8n
  meas tran first_fall when v($out)=$&half fall=1 td=$&first_rise
  meas tran last_rise when v($out)=$&half rise=last
  meas tran last_fall when v($out)=$&half fall=last
  let settle_end = first_rise - 50e-12
  let stop_start = last_fall + 150e-12
  meas tran before_max max v($out) from=8n to=$&settle_end
  meas tran after_max max v($out) from=$&stop_start to=37n
  let first_width = first_fall - first_rise
  let last_width = last_fall - last_rise
  echo "$out first pulse $&first_width s, last pulse $&last_width s, low before $&before_max V, after $&after_max V"
  if first_rise < oe_on
    let gate_ok = 0
  end
  if first_rise > oe_on + latency
    let gate_ok = 0
  end
  if last_fall < oe_off
    let gate_ok = 0
  end
  if last_fall > oe_off + latency
    let gate_ok = 0
  end
  if first_width < width_lo
    let gate_ok = 0
  end
  if first_width > width_hi
    let gate_ok = 0
  end
  if last_width < width_lo
    let gate_ok = 0
  end
  if last_width > width_hi
    let gate_ok = 0
  end
  if before_max > quiet
    let gate_ok = 0
  end
  if after_max > quiet
    let gate_ok = 0
  end
  unlet steady_rise steady_fall first_rise first_fall last_rise last_fall before_max after_max
end

echo "error_deg = $&error"
echo "duty_lo_pct = $&duty_lo"
echo "duty_hi_pct = $&duty_hi"
echo "skew_rise_deg = $&skew_rise"
echo "skew_fall_deg = $&skew_fall"
echo "clock_swing_mv = $&swing"
echo "gate_swing_mv = $&gate_swing"
echo "ring_ghz = $&fring"
echo "oe_gate_ok = $&gate_ok"
echo "delay_out_ps = $&delay_out"
echo "delay_outf_ps = $&delay_outf"
echo "buffer_power_mw = $&power"
.endc
.end
