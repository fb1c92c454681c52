* ring bench: eight bands over the pump's range and sixteen band codes over the calibration window, fed by the bias block

.include analog/bias.spice
.include analog/ring.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1 method=trap klu

* supplies, ring apart from the bias, the divider and the buffers
Vbias vdd_bias 0 {vdd}
Vring vdd_ring 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vdig vdd_dig 0 {vdd}

* bias block, powered up
* IREF_CP and IB_BUF end in the block's own diodes. Itest pushes a small current into
* IB_RING for the sensitivity runs and the filter's AC run, and is zero everywhere else.
Xbias vdd_bias 0 0 iref_cp ib_ring ib_div ib_buf vref_mid vref_lo vref_hi bias
Itest 0 ib_ring dc 0 ac 1u

* band code through kit buffers
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vtrim trim_in 0 0
Xbuf2 code2 0 0 vdd_dig vdd_dig b2 sky130_fd_sc_hd__buf_2
Xbuf1 code1 0 0 vdd_dig vdd_dig b1 sky130_fd_sc_hd__buf_2
Xbuf0 code0 0 0 vdd_dig vdd_dig b0 sky130_fd_sc_hd__buf_2
Xbuf_trim trim_in 0 0 vdd_dig vdd_dig trim sky130_fd_sc_hd__buf_2

Vctrl vctrl 0 0.9

Xring vctrl b2 b1 b0 trim ib_ring ckp ckn vdd_ring 0 ring

* divider at its search code (NG = 4), outputs loaded like the buffer inputs
Vng2 ng2_in 0 {vdd}
Vng1 ng1_in 0 0
Vng0 ng0_in 0 0
Xbuf_ng2 ng2_in 0 0 vdd_dig vdd_dig ng2 sky130_fd_sc_hd__buf_2
Xbuf_ng1 ng1_in 0 0 vdd_dig vdd_dig ng1 sky130_fd_sc_hd__buf_2
Xbuf_ng0 ng0_in 0 0 vdd_dig vdd_dig ng0 sky130_fd_sc_hd__buf_2
Xdiv ckp ckn ip in qp qn mip min mqp mqn ng2 ng1 ng0 ib_div vdd_div 0 cmldiv
Xcoil_ip ip mip 0 coil
Xcoil_in in min 0 coil
Xcoil_qp qp mqp 0 coil
Xcoil_qn qn mqn 0 coil
Cload_ip ip 0 15f
Cload_in in 0 15f
Cload_qp qp 0 15f
Cload_qn qn 0 15f

.csparam supply={vdd}

* start-up kick
.ic v(xring.s1p)=1.3 v(xring.s1n)=0.9

.control
set num_threads=1
shell rm -f ring_points.txt ring_window.txt ring_bias.txt ring_filter.txt

* preset levels from the ladder
op
let level_lo = v(vref_lo)
let level_mid = v(vref_mid)
let level_hi = v(vref_hi)
echo "$&level_lo $&level_mid $&level_hi" > ring_window.txt
let inner_lo = level_lo + 0.06
let inner_hi = level_hi - 0.06
set window_lo = "$&inner_lo"
set window_hi = "$&inner_hi"
set preset_mid = "$&level_mid"

* filter corner, IB_RING to the stages' mirror gates
ac dec 20 100 10meg
let filter_db = db(v(xring.ibf) / v(ib_ring))
meas ac corner when filter_db=-3
echo "$&corner" > ring_filter.txt

* sensitivity to IB_RING, band 4 at VREF_MID
save v(ckp) v(ckn) v(ib_ring) i(vring)
alter vcode2 dc = $&supply
alter vctrl dc = $preset_mid
foreach test -0.5e-6 0.5e-6
  alter itest dc = $test
  tran 10p 18n 0 10p
  let diff = v(ckp) - v(ckn)
  let first = -1
  let last = -1
  meas tran first when diff=0 rise=5
  meas tran last when diff=0 rise=11
  meas tran bias_level find v(ib_ring) at=4n
  echo "$test $&bias_level $&first $&last" >> ring_bias.txt
end
alter itest dc = 0

* band sweep, trim off over the whole range and trim on at the window points
* Rows carry the band code, twice the band plus the trim bit.
* The count skips four cycles, in which the ring's amplitude and frequency settle after the
* kick. A count that started at a fixed time caught them at a different point of the
* settling in each run, and K scattered by up to 6% at ss.
* A band runs faster at a higher VCTRL or band, so each point stops at 1.03 times the end of
* the count at the nearest swept point below it, here or in the band below, and takes steps
* for 55 a cycle at 1.12 times that point's frequency (the first point, at 1.05 GHz). Steps
* fixed per band gave 55 a cycle at ff but 85 at ss, for the same figures within 0.1%. A point
* whose count falls short is run again for eleven crossings at 0.45 GHz times 1.08 per band.
* With the trim on the ring runs up to 6% faster than at the same point with it off, so those
* points stop where the count ended there and take the same rule for their steps.
setplot const
let fixed = vector(9)
let fixed[0] = 0.40
let fixed[1] = 0.55
let fixed[2] = 0.75
let fixed[3] = 0.80
let fixed[4] = 0.90
let fixed[5] = 1.00
let fixed[6] = 1.05
let fixed[7] = 1.25
let fixed[8] = 1.40
let reached = 0 * fixed + 1
let rate = 0 * fixed
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band / 4)
  let bit1 = floor($band / 2) - 2 * bit2
  let bit0 = $band - 2 * floor($band / 2)
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  let full = 2.5e-9 + 11.5 / (0.45e9 * 1.08^$band)
  set full = "$&full"
  set slot = 0
  foreach vc 0.40 0.55 0.75 0.80 0.90 1.00 1.05 1.25 1.40 $window_lo $window_hi
    alter vctrl dc = $vc

    * stop and step from the nearest point below
    let below = fixed le ($vc + 1e-6)
    let stop = 1.03 * vecmin(reached * below + 1 - below)
    if stop > $full
      let stop = $full
    end
    set stop = "$&stop"
    let fastest = vecmax(rate * below)
    if fastest = 0
      let fastest = 1.05e9 / 1.12
    end
    let step = 1 / (55 * 1.12 * fastest)
    set step = "$&step"

    tran $step $stop 0 $step
    let diff = v(ckp) - v(ckn)
    let last = -1
    meas tran last when diff=0 rise=11
    if last < 0
      tran $step $full 0 $step
      let diff = v(ckp) - v(ckn)
      let last = -1
      meas tran last when diff=0 rise=11
    end
    let first = -1
    meas tran first when diff=0 rise=5
    if $slot < 9 and last > 0
      let reached[$slot] = last
      let rate[$slot] = 6 / (last - first)
    end
    let trim_step = (last - first) / (6 * 55 * 1.12)
    if $slot = 9
      set reached_lo = "$&last"
      set trim_step_lo = "$&trim_step"
    end
    if $slot = 10
      set reached_hi = "$&last"
      set trim_step_hi = "$&trim_step"
    end
    let next = $slot + 1
    set slot = "$&next"

    meas tran ring_current avg i(vring) from=$&first to=$&last
    meas tran high_p max v(ckp) from=$&first to=$&last
    meas tran low_p min v(ckp) from=$&first to=$&last
    meas tran high_n max v(ckn) from=$&first to=$&last
    meas tran low_n min v(ckn) from=$&first to=$&last
    let swing_p = high_p - low_p
    let swing_n = high_n - low_n
    let code = 2 * $band
    echo "$&code $vc $&first $&last $&ring_current $&supply $&swing_p $&swing_n" >> ring_points.txt
  end

  alter vtrim dc = $&supply
  foreach edge 0 1
    if $edge = 0
      set vc = $window_lo
      set stop = $reached_lo
      set step = $trim_step_lo
    else
      set vc = $window_hi
      set stop = $reached_hi
      set step = $trim_step_hi
    end
    alter vctrl dc = $vc

    tran $step $stop 0 $step
    let diff = v(ckp) - v(ckn)
    let last = -1
    meas tran last when diff=0 rise=11
    if last < 0
      tran $step $full 0 $step
      let diff = v(ckp) - v(ckn)
      let last = -1
      meas tran last when diff=0 rise=11
    end
    let first = -1
    meas tran first when diff=0 rise=5

    meas tran ring_current avg i(vring) from=$&first to=$&last
    meas tran high_p max v(ckp) from=$&first to=$&last
    meas tran low_p min v(ckp) from=$&first to=$&last
    meas tran high_n max v(ckn) from=$&first to=$&last
    meas tran low_n min v(ckn) from=$&first to=$&last
    let swing_p = high_p - low_p
    let swing_n = high_n - low_n
    let code = 2 * $band + 1
    echo "$&code $vc $&first $&last $&ring_current $&supply $&swing_p $&swing_n" >> ring_points.txt
  end
  alter vtrim dc = 0
end
.endc

.end
