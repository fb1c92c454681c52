div: divide-by-2 range over the NG codes and the fallback, driven by the three-stage ring
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog/bias.spice
.include analog/ring.spice
.include analog/ringstage.spice
.include analog/coil.spice
.include analog/cml2cmos.spice
.option num_threads=1 method=trap klu

.csparam supply={vdd}

* supplies, the divider on its own to measure its current
vring vring 0 {vdd}
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}
vdig vdig 0 {vdd}

* bias block, as in the loop, on its own supply
vbias vbias 0 {vdd}
xbias vbias 0 0 iref_cp ib_ring ib_div ib_buf vref_mid vref_lo vref_hi bias

* band, trim, NG code and OE through kit buffers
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
voe oe_src 0 {vdd}
xboe oe_src 0 0 vdig vdig oe sky130_fd_sc_hd__buf_2

* ring, VCTRL set by the sweep below
vctrl vctrl 0 0.9
xring vctrl b2 b1 b0 trim ib_ring ckp ckn vring 0 ring
cwckp ckp 0 5f
cwckn ckn 0 5f

* divider and coils
vsense_p ckp ckp_div 0
vsense_n ckn ckn_div 0
iprobe 0 ckp dc 0 ac 1u
xdiv ckp_div ckn_div ip in qp qn mip min mqp mqn ng2 ng1 ng0 ib_div vdiv 0 cmldiv
xcoil_ip ip mip 0 coil
xcoil_in in min 0 coil
xcoil_qp qp mqp 0 coil
xcoil_qn qn mqn 0 coil

* The latch loop is exactly symmetric at the operating point, so a short
* current pulse on IP starts it.
ikick ip 0 pulse(0 100u 0.2n 20p 20p 200p 1)

* I and Q buffers with the link loads
xbuf_i ip in oe clki fbi vbuf 0 ib_buf cml2cmos
xbuf_q qp qn oe clkq fbq vbuf 0 ib_buf cml2cmos
xload_i clki 0 0 vdig vdig linki sky130_fd_sc_hd__clkbuf_8
xload_q clkq 0 0 vdig vdig linkq sky130_fd_sc_hd__clkbuf_8
cwire_i clki 0 100f
cwire_q clkq 0 100f

* copies of the MMD's clock receiver on both free outputs
xdummy_in dummy_i fbi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_ip dummy_i fbi vdig vdig sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_qn dummy_q fbq 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qp dummy_q fbq vdig vdig sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwfbi fbi 0 7f
cwfbq fbq 0 7f
cwdummy_i dummy_i 0 3f
cwdummy_q dummy_q 0 3f

* ring start-up kick
.ic v(xring.s1p)=1.3 v(xring.s1n)=0.9

.control
set num_threads=1

* Every run settles for 2 ns and 6 ring cycles, then judges 4 output periods.
* The ring settles within 4 cycles of its kick, but the buffers' OE
* synchronizers pass CKI only after two divided clocks, which is what the
* 6 cycles cover. The latch tail current creeps for tens of ns after each
* start, so the band-top runs that give the NG and fallback tail currents
* settle for 6 ns and 8 cycles, to keep tail_saving where a longer window
* put it.
* Sweep state lives in the const plot, which survives each run's destroy.
setplot const
let vsup = supply
let vreflo = 0.35*vsup
let vrefhi = 0.65*vsup
let nwin = 4
let nlead = 6
let settle = 2e-9
let runlead = nlead
let runsettle = settle

* Ring map at the band search's code. Each capacitor band's bottom is taken
* at VREF_LO with the trim off and its top at VREF_HI with the trim on, which
* are the extremes of its two band codes. One more point, band 7's top with
* the trim off, gives the trim's frequency ratio for placing targets.
let maplo = vector(8)
let maphi = vector(8)
let mapoff = 0
let trimratio = 1
let mapfails = 0
let mapswing = 1e9

* sweep targets (GHz): the band top, aimed a little over the divider's
* 1.25 GHz limit, then down and up from it
let flimit = 1.25
let ftop = 1.27
let fdown = vector(7)
let fdown = 1.2 - 0.1*fdown
let fup = vector(2)
let fup = 1.35 + 0.1*fup

* run settings and results
let phase = 1
let step = 0
let band = 0
let trim = 0
let code = 4
let vc = vreflo
let fwant = 0
let keep = 0
let tries = 0
let flast = 0
let topband = 7
let toptrim = 1
let topvc = vrefhi
let ftopmeas = 0
let cinff = 0
let fmeas = 0
let ok = 0
let swing = 0
let itail = 0

* NG code sweep and ranges
let codeok = vector(8)
let codetail = vector(8)
let runlen = 0
let bestlen = 0
let bestend = 0
let chosen = 0
let ngtail = -1
let swingtop = -1
let nglo = 99
let nghi = 0
let power = -1
let fblo = 99
let fbhi = 0
let fbtail = -1
let fbswing = -1
let unreachable = 0
let fprev = 0
let short = 0
let longer = 0
let tnext = 0
let late = 0
let slow = 0
let longlead = 8
let longsettle = 6e-9

let going = 1
while const.going > 0

  * place a target frequency: the band code whose map range holds it with
  * most margin, VCTRL by log interpolation, extrapolated at the ends
  if const.fwant > 0 & const.tries = 0 & const.keep = 0
    let best = -1e9
    let csel = 0
    let bandcode = 0
    while bandcode < 16
      let b = floor(bandcode/2)
      let t = bandcode - 2*b
      let flo = const.maplo[b]*(1 + t*(const.trimratio - 1))
      let fhi = const.maphi[b]/(1 + (1 - t)*(const.trimratio - 1))
      let mlo = ln(const.fwant/flo)
      let mhi = ln(fhi/const.fwant)
      let marg = mlo
      if mhi < mlo
        let marg = mhi
      end
      if marg > best
        let best = marg
        let csel = bandcode
      end
      let bandcode = bandcode + 1
    end
    if const.fwant > const.maphi[7]
      let csel = 15
    end
    if const.fwant < const.maplo[0]
      let csel = 0
    end
    let const.band = floor(csel/2)
    let const.trim = csel - 2*const.band
    let flo = const.maplo[const.band]*(1 + const.trim*(const.trimratio - 1))
    let fhi = const.maphi[const.band]/(1 + (1 - const.trim)*(const.trimratio - 1))
    let const.vc = const.vreflo + (const.vrefhi - const.vreflo)*ln(const.fwant/flo)/ln(fhi/flo)
  end
  if const.vc > const.vsup
    let const.vc = const.vsup
  end
  if const.vc < 0
    let const.vc = 0
  end

  * apply band, trim, code and VCTRL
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
  let bit2 = floor(const.code/4)
  let bit1 = floor(const.code/2) - 2*bit2
  let bit0 = const.code - 2*floor(const.code/2)
  let level2 = bit2*const.vsup
  let level1 = bit1*const.vsup
  let level0 = bit0*const.vsup
  alter vng2 dc = $&level2
  alter vng1 dc = $&level1
  alter vng0 dc = $&level0
  let level = const.vc
  alter vctrl dc = $&level

  * Time step from the highest frequency expected. A map point expects about
  * the last point's frequency, or for a band's top that times the rise over
  * the band below.
  let ffast = 1.1e9*const.fwant
  if const.fwant = 0
    let ffast = 1.0e9
    if const.flast > 0
      let ffast = 1.1e9*const.flast
      if const.step = 1
        let ffast = 1.25e9*const.flast
      end
      if const.step > 2 & const.step < 16 & const.step - 2*floor(const.step/2) = 1
        let below = const.band - 1
        let bandrise = const.maphi[below]/const.maplo[below]
        let ffast = 1.1e9*const.flast*bandrise
      end
    end
  end
  let tstep = 1/(50*ffast)

  * Length for the expected frequency less 3%. A band's bottom expects the
  * band below's bottom times the last step between bottoms, a band's top
  * the rise over the band below, the trim-off point at band 7's top a trim
  * ratio of up to 1.1, and any other map point the last one's frequency. A
  * target past band 7's top may be out of reach, so its length assumes that
  * top. The first point expects 0.515 GHz, just under band 0's bottom at ss.
  let fexp = 1e9*const.fwant
  if const.fwant > const.maphi[7]
    let fexp = 1e9*const.maphi[7]
  end
  if const.fwant = 0
    let fexp = 0.515e9
    if const.flast > 0
      let fexp = 1e9*const.flast
      if const.step > 1 & const.step < 16 & const.step - 2*floor(const.step/2) = 0
        let below = const.band - 1
        let fexp = 1e9*const.maplo[below]
        if const.band > 1
          let fexp = fexp*const.maplo[below]/const.maplo[below - 1]
        end
      end
      if const.step > 2 & const.step < 16 & const.step - 2*floor(const.step/2) = 1
        let fexp = 1e9*const.flast*bandrise
      end
      if const.step = 16
        let fexp = 1e9*const.flast/1.1
      end
    end
  end
  let const.runlead = const.nlead
  let const.runsettle = const.settle
  if const.phase = 2 | const.phase = 5 | const.slow > 0
    let const.runlead = const.longlead
    let const.runsettle = const.longsettle
  end
  let ncount = const.runlead + 2*const.nwin + 1
  let tstop = const.runsettle + ncount/(0.97*fexp) + 4*tstep
  if const.longer > 0
    let tstop = const.runsettle + 2*ncount/(0.97*fexp)
    if const.tnext > 0
      let tstop = const.tnext
    end
  end
  save v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(clki) i(vdiv)
  tran $&tstep $&tstop 0 $&tstep

  * ring period over 2 nwin cycles after settling
  let vck = v(ckp) - v(ckn)
  let tfirst = const.runsettle
  let nring = 2*const.nwin
  let ncheck = nring + const.runlead
  let n = length(time)

  * Edges count only up to three steps before the end, because the last
  * step is cut to land on the stop time.
  let tend = time[n-1] - 3*const.tstep
  let tcount = (time gt tfirst)*(time lt tend)
  let sck = vck gt 0
  let rck = sck[1,n-1]*(1 - sck[0,n-2])*tcount[1,n-1]
  let nck = floor(mean(rck)*(n - 1) + 0.5)
  let fmeas = 0
  let runok = 0
  let swing = 0
  let itail = 0
  let ni = -1
  let nq = -1
  let nc = -1
  let const.late = 0
  let drift = -1
  let lag = -1
  if nck > ncheck
    let nfirst = const.runlead + 1
    meas tran tr1 when vck=0 rise=$&nfirst td=$&tfirst
    let nlast = nfirst + nring
    meas tran tr2 when vck=0 rise=$&nlast td=$&tfirst
    let tin = (tr2 - tr1)/nring
    let fmeas = 1e-9/tin
    meas tran ckhi max v(ckp) from=$&tr1 to=$&tr2
    meas tran cklo min v(ckp) from=$&tr1 to=$&tr2
    let swing = 1000*(ckhi - cklo)
    meas tran isupply avg i(vdiv) from=$&tr1 to=$&tr2
    let itail = -1e6*isupply

    * divided edges counted at IP-IN, QP-QN and CKI over the same window
    let tt = time[1,n-1]
    let inside = (tt ge tr1)*(tt lt tr2)
    let sdiv = (v(ip) - v(in)) gt 0
    let ni = floor(mean(sdiv[1,n-1]*(1 - sdiv[0,n-2])*inside)*(n - 1) + 0.5)
    let sdiv = (v(qp) - v(qn)) gt 0
    let nq = floor(mean(sdiv[1,n-1]*(1 - sdiv[0,n-2])*inside)*(n - 1) + 0.5)

    * CKI is counted over a window of the same length that ends at its last
    * rise before tr2 and starts half an output period after a rise. The
    * buffer's delay is still settling by tens of ps after OE opens, and on
    * the ring's own window an edge could land on either boundary.
    let sdiv = v(clki) gt 0.5*const.vsup
    let rc = sdiv[1,n-1]*(1 - sdiv[0,n-2])
    let before = rc*(tt lt tr2)
    let nc = 0
    if mean(before) > 0
      let tcl = vecmax(tt*before)
      let nc = floor(mean(rc*(tt gt tcl - (2*const.nwin - 1)*tin)*(tt le tcl))*(n - 1) + 0.5)
    end
    let const.late = (ni = const.nwin)*(nq = const.nwin)*(nc ne const.nwin)
    let runok = (ni = const.nwin)*(nq = const.nwin)*(nc = const.nwin)

    * I must hold its phase to the ring over the window, and Q must lag I by
    * a quarter period within 30 deg
    if runok > 0
      let vid = v(ip) - v(in)
      let vqd = v(qp) - v(qn)
      let nwin = const.nwin
      meas tran ti1 when vid=0 rise=1 td=$&tr1
      meas tran ti2 when vid=0 rise=$&nwin td=$&tr1
      meas tran tq1 when vqd=0 rise=1 td=$&ti1
      let drift = abs((ti2 - ti1)/(2*tin) - (nwin - 1))
      let lag = (tq1 - ti1)/(2*tin)
      if drift > 0.1
        let runok = 0
      end
      if abs(lag - 0.25) > 1/12
        let runok = 0
      end
    end
  end
  let const.fmeas = fmeas
  let const.ok = runok
  let const.swing = swing
  let const.itail = itail
  let phasenow = const.phase
  let codenow = const.code
  let bandnow = const.band
  let trimnow = const.trim
  let vcnow = const.vc
  echo "run phase $&phasenow code $&codenow band $&bandnow trim $&trimnow vctrl $&vcnow f_ghz $&fmeas swing_mv $&swing counts $&ni $&nq $&nc drift $&drift lag $&lag divides $&runok tail_ua $&itail"
  let const.short = nck le ncheck
  let const.tnext = 0
  if const.short > 0 & nck > 1
    meas tran tla when vck=0 rise=$&nck td=$&tfirst
    let nprev = nck - 1
    meas tran tlb when vck=0 rise=$&nprev td=$&tfirst
    let const.tnext = tla + 1.05*(ncheck + 2 - nck)*(tla - tlb) + 4*const.tstep
  end
  destroy all

  * A run that ended before its count gets one more, which repeats it up to
  * where it ended. Its length comes from the last ring period seen, or is
  * twice the first where fewer than two edges came.
  let redo = 0
  if const.short > 0 & const.longer = 0
    let const.longer = 1
    let redo = 1
  end

  * Where I and Q divide but CKI has not come through yet, the divider was
  * slow to start from its kick (about 6 ns at ss and -40 C). Such a run is
  * repeated once with the band top's long settling.
  if redo = 0 & const.late > 0 & const.slow = 0 & const.runsettle < const.longsettle
    let const.slow = 1
    let redo = 1
  end

  * A placed point that lands more than 3% off its target, or a band top
  * under the divider's limit, gets up to two corrections along the band's
  * own slope.
  let off = 0
  if const.fwant > 0 & redo = 0
    let off = abs(const.fmeas/const.fwant - 1) gt 0.03
    if const.phase = 2 & const.fmeas < const.flimit
      let off = 1
    end
  end
  if const.fwant > 0 & const.tries < 2 & const.fmeas > 0 & redo = 0
    if off > 0
      let flo = const.maplo[const.band]*(1 + const.trim*(const.trimratio - 1))
      let fhi = const.maphi[const.band]/(1 + (1 - const.trim)*(const.trimratio - 1))
      let slope = ln(fhi/flo)/(const.vrefhi - const.vreflo)
      let vnew = const.vc + ln(const.fwant/const.fmeas)/slope
      if vnew > const.vsup
        let vnew = const.vsup
      end
      if vnew < 0
        let vnew = 0
      end
      if abs(vnew - const.vc) > 1e-3
        let const.vc = vnew
        let const.tries = const.tries + 1
        let redo = 1
      end
    end
  end
  if redo = 0
    let const.tries = 0
    let const.longer = 0
    let const.slow = 0

    if const.phase = 1
      * ring map at code 4
      let const.flast = const.fmeas
      if const.step = 16
        let const.mapoff = const.fmeas
      else
        if const.step - 2*floor(const.step/2) = 0
          let const.maplo[const.band] = const.fmeas
        else
          let const.maphi[const.band] = const.fmeas
        end
      end
      let const.mapfails = const.mapfails + (1 - const.ok)
      if const.swing < const.mapswing
        let const.mapswing = const.swing
      end
      let const.step = const.step + 1
      if const.step < 16
        let const.band = floor(const.step/2)
        let const.trim = const.step - 2*floor(const.step/2)
        let const.vc = const.vreflo + const.trim*(const.vrefhi - const.vreflo)
      else
        if const.step = 16
          let const.band = 7
          let const.trim = 0
          let const.vc = const.vrefhi
        else
          if const.mapoff > 0
            let const.trimratio = const.maphi[7]/const.mapoff
          end
          if const.trimratio < 1
            let const.trimratio = 1
          end
          let ratio = const.trimratio
          echo "trim ratio at the top of band 7: $&ratio"
          let const.phase = 2
          let const.code = 1
          let const.fwant = const.ftop
        end
      end
    else
      if const.phase = 2
        * NG codes 1 to 7 at the band top, at one placed VCTRL
        let const.codeok[const.code] = const.ok
        let const.codetail[const.code] = const.itail
        let const.swingtop = const.swing
        let const.ftopmeas = const.fmeas
        let const.topband = const.band
        let const.toptrim = const.trim
        let const.topvc = const.vc
        let const.keep = 1
        if const.ok > 0
          let const.runlen = const.runlen + 1
          if const.runlen > const.bestlen
            let const.bestlen = const.runlen
            let const.bestend = const.code
          end
        else
          let const.runlen = 0
        end
        let const.code = const.code + 1
        if const.code > 7
          let const.keep = 0
          let const.fprev = const.ftopmeas
          let const.step = 0
          if const.bestlen > 0
            let const.chosen = floor((2*const.bestend - const.bestlen + 1)/2)
            let const.ngtail = const.codetail[const.chosen]
            let const.code = const.chosen
            let const.nghi = const.ftopmeas
            let const.nglo = const.ftopmeas
            let const.fwant = const.fup[0]
            let const.phase = 3
          else
            let const.code = 0
            let const.fwant = const.ftop
            let const.keep = 1
            let const.phase = 5
          end
        end
      else

        * A sweep point counts at the frequency it ran at. One that the ring
        * could not move at least 1% past the last point ends the sweep there.
        let fresh = 1
        if const.phase = 3
          let fresh = const.fmeas gt 1.01*const.fprev
        else
          if const.phase > 3 & const.step > 0
            let fresh = const.fmeas lt 0.99*const.fprev
          end
        end
        let const.unreachable = const.unreachable + (1 - fresh)
        let pass = const.ok*fresh
        let const.fprev = const.fmeas

        if const.phase = 3
          * chosen code upward from the band top
          if pass > 0
            let const.nghi = const.fmeas
          end
          let const.step = const.step + 1
          if pass > 0 & const.step < 2
            let const.fwant = const.fup[const.step]
          else
            let const.step = 0
            let const.fprev = const.ftopmeas
            let const.fwant = const.fdown[0]
            let const.phase = 4
          end
        else
          if const.phase = 4
            * chosen code downward, power at 1.2 GHz
            if const.step = 0
              let const.power = const.itail*1e-3*const.vsup
            end
            if pass > 0
              let const.nglo = const.fmeas
            end
            let const.step = const.step + 1
            if pass > 0 & const.step < 7
              let const.fwant = const.fdown[const.step]
            else
              let const.code = 0
              let const.step = 0
              let const.fwant = const.ftop
              let const.band = const.topband
              let const.trim = const.toptrim
              let const.vc = const.topvc
              let const.keep = 1
              let const.phase = 5
            end
          else
            if const.phase = 5
              * fallback at the band top, for its tail current
              let const.fbtail = const.itail
              let const.fbswing = const.swing
              let const.keep = 0
              let const.step = 0
              let const.fwant = const.fdown[0]
              let const.phase = 6
            else
              * fallback downward from 1.2 GHz to 0.7 GHz, which covers the
              * spread's bottom at N = 8
              if pass > 0
                let const.fblo = const.fmeas
                if const.step = 0
                  let const.fbhi = const.fmeas
                end
              end
              let const.step = const.step + 1
              if pass > 0 & const.step < 6
                let const.fwant = const.fdown[const.step]
              else
                let const.going = 0
              end
            end
          end
        end
      end
    end
  end
end

* input capacitance of one clock side at 1.2 GHz, NG code 4, from the
* probe current that iprobe puts into CKP
let level = const.vsup
alter vng2 dc = $&level
alter vng1 dc = 0
alter vng0 dc = 0
save v(ckp_div) i(vsense_p)
ac lin 1 1.2e9 1.2e9
let cin = imag(i(vsense_p)/v(ckp_div))/(2*pi*1.2e9)
let const.cinff = real(cin)*1e15

* figures
setplot const
let failing = 0
if const.bestlen = 0
  let failing = 1
end
let flo = const.nglo
let fhi = const.nghi
let code = const.chosen
echo "flo_ghz = $&flo"
echo "fhi_ghz = $&fhi"
echo "code = $&code"
if failing = 0
  let saving = 100*(1 - const.ngtail/const.fbtail)
  let power = const.power
  let tail = const.ngtail
  echo "tail_saving_pct = $&saving"
  echo "power_mw = $&power"
  echo "tail_ua = $&tail"
end
let codes = const.codeok[1] + const.codeok[2] + const.codeok[3] + const.codeok[4] + const.codeok[5] + const.codeok[6] + const.codeok[7]
let fbflo = const.fblo
let fbfhi = const.fbhi
let fbtail = const.fbtail
let swing = const.swingtop
let fbswing = const.fbswing
let cinff = const.cinff
let mapswing = const.mapswing
let mapfails = const.mapfails
let unreachable = const.unreachable
echo "codes_dividing_at_top = $&codes"
echo "clock_swing_mv = $&swing"
echo "clock_swing_min_mv = $&mapswing"
echo "search_code_fails = $&mapfails"
echo "sweep_unreached = $&unreachable"
echo "fallback_flo_ghz = $&fbflo"
echo "fallback_fhi_ghz = $&fbfhi"
echo "fallback_tail_ua = $&fbtail"
echo "fallback_clock_swing_mv = $&fbswing"
echo "cin_ff = $&cinff"
.endc
.end
