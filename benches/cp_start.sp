cp_start bench: pump charge a cycle after a cold bias
* =============================================================================
* cp_start.sp              pump start time from a cold bias
* =============================================================================

.param offset = 0
.param level  = {vdd/2 + offset}
.param period = 10n
.param first  = 302n
.param lead   = 0.5n
.param ramp   = 200n
.param ton    = 400n
.param tpre   = 750n

* -----------------------------------------------------------------------------
* Supply, enables and code
* -----------------------------------------------------------------------------
* vdd ramps up with the bias off. The matching loop's gate capacitor to vdd
* carries vp up with it, which is the state the bias meets after power-up.
* Leakage later pulls vp toward the off operating point, 0.13 V lower at tt,
* from which the start is shorter.
Vdd     vdd      0        pwl(0 0 {ramp} {vdd})

* bias and pump enable together, as a force start with no bias wait, and the
* prebias for the first quarter of the default 300-cycle count, as alrix_ctrl
* drives it
Ven     en_src   0        pwl(0 0 {ton} 0 {ton+100p} {vdd})
Ren     en_src   en_in    50
xbben   bias_en  en_in    vdd 0  sg13g2_buf_1
xbcen   cp_en    en_in    vdd 0  sg13g2_buf_1
Vpre    pre_src  0        pwl(0 0 {ton} 0 {ton+100p} {vdd} {ton+tpre} {vdd} {ton+tpre+100p} 0)
Rpre    pre_src  pre_in   50
xbpre   prebias  pre_in   vdd 0  sg13g2_buf_1

* nominal code 3
xbp2    p2       0        vdd 0  sg13g2_buf_1
xbp1    p1       vdd      vdd 0  sg13g2_buf_1
xbp0    p0       vdd      vdd 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbias   vdd 0 bias_en ib_tail ib_cp ib_cml ib_cmp  ic_bias
xtl     ib_tail  ib_tail  0 0    sg13_lv_nmos w=2u l=1u ng=1
xml     ib_cml   ib_cml   0 0    sg13_lv_nmos w=2u l=1u ng=1
xal     ib_cmp   ib_cmp   0 0    sg13_lv_nmos w=2u l=1u ng=1

* -----------------------------------------------------------------------------
* Detector, ref leading fb
* -----------------------------------------------------------------------------
Vref    ref_src  0        pulse(0 {vdd} {first} 100p 100p 4.9n {period})
Vfb     fb_src   0        pulse(0 {vdd} {first+lead} 100p 100p 4.9n {period})
Rref    ref_src  ref_in   50
Rfb     fb_src   fb_in    50
* tspc_div16's output stage, xout1 and xout2 with Cw16 and Cw17, for fb and
* for ref alike. ref_buf's detector branch gives ref the same edge, and like
* stages keep the sources' lead at the detector.
xbrefi  ref_n    ref_in   vdd 0  sg13g2_inv_1
crefi   ref_n    0        1.1f
xbref   ref      ref_n    vdd 0  sg13g2_inv_2
crefw   ref      0        7f
xbfbi   fb_n     fb_in    vdd 0  sg13g2_inv_1
cfbi    fb_n     0        1.1f
xbfb    fb       fb_n     vdd 0  sg13g2_inv_2
cfbw    fb       0        7f
xpfd    vdd 0 ref fb up upb dn dnb cp_en  win_up win_dn pfd

* -----------------------------------------------------------------------------
* Pump into a held output
* -----------------------------------------------------------------------------
xcp     vdd 0 up upb dn dnb ib_cp p2 p1 p0 prebias out  cp
Vout    out      0        pwl(0 0 {ramp} {level})

.options method=trap

* -----------------------------------------------------------------------------
* Start time at three output levels
* -----------------------------------------------------------------------------
* Cycle k runs from k*period to (k+1)*period and holds the pulses of the ref
* edge at first + (k-30)*period. The settled charge is the mean of the last 50
* cycles, and the start time runs from ton to the end of the last cycle outside
* 2 % of it. A run still drifting over those 50 cycles reports its length from
* ton instead. At the default tolerances the charge reads about 13 % below a
* run at reltol=1e-4, which costs five times the CPU and moves the start time
* by 20 ns, so only its settling is judged. The times below repeat the
* parameters above.
.control
set noaskquit
let worst = 0
foreach where 1 2 3
  if $where eq 1
    set name = low
    alterparam offset = -0.15
  end
  if $where eq 2
    set name = mid
    alterparam offset = 0
  end
  if $where eq 3
    set name = high
    alterparam offset = 0.15
  end
  reset
  save i(Vout)
  tran 10p 6.4u 0 100p
  let charge = integ(i(Vout))
  linearize charge
  let dt = time[1] - time[0]
  let period = 10n
  let ton = 400n
  let cycles = floor(length(time) * dt / period + 0.5) - 1
  let window = 50
  let q = vector(cycles)
  let k = 0
  while k lt cycles
    let early = floor(k * period / dt + 0.5)
    let late = floor((k + 1) * period / dt + 0.5)
    let q[k] = charge[late] - charge[early]
    let k = k + 1
  end

  let settled = mean(q[cycles - window, cycles - 1])
  let drift = mean(q[cycles - window / 2, cycles - 1]) - mean(q[cycles - window, cycles - window / 2 - 1])
  let last = -1
  let k = 0
  while k lt cycles
    if abs(q[k] - settled) gt 0.02 * abs(settled)
      let last = k
    end
    let k = k + 1
  end
  let start = ((last + 1) * period - ton) * 1e6
  if abs(drift) gt 0.002 * abs(settled)
    let start = (cycles * period - ton) * 1e6
    echo "note: still drifting at the $name level"
  end

  let settled_fc = settled * 1e15
  echo "charge_{$name}_fc = $&settled_fc"
  echo "start_{$name}_us = $&start"
  set result = "$&start"
  setplot const
  let time_us = $result
  if time_us gt worst
    let worst = time_us
  end
  destroy all
end
let start_us = worst
echo "start_us = $&start_us"
.endc

.end
