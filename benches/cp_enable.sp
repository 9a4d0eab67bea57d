cp_enable bench: vctrl step when the pump is enabled in lock
* =============================================================================
* cp_enable.sp             vctrl step at pump enable
* =============================================================================

.param offset = 0
.param level  = {vdd/2 + offset}
.param period = 10n
.param first  = 2n
.param arm    = 295n

* -----------------------------------------------------------------------------
* Supply, bias and code
* -----------------------------------------------------------------------------
* The bias is on from the operating point, where the matching loops have
* settled as they have after the bias-age count.
Vdd     vdd      0        {vdd}
xbben   bias_en  vdd      vdd 0  sg13g2_buf_1

xbias   vdd 0 bias_en ib_tail ib_cp ib_cml ib_cmp  ic_bias
xtl     ib_tail  ib_tail  0 0    sg13_lv_nmos w=2u l=1u ng=1
xml     ib_cml   ib_cml   0 0    sg13_lv_nmos w=2u l=1u ng=1
xal     ib_cmp   ib_cmp   0 0    sg13_lv_nmos w=2u l=1u ng=1

xbiask  vdd 0 bias_en kb_tail ib_cpk kb_cml kb_cmp  ic_bias
xtlk    kb_tail  kb_tail  0 0    sg13_lv_nmos w=2u l=1u ng=1
xmlk    kb_cml   kb_cml   0 0    sg13_lv_nmos w=2u l=1u ng=1
xalk    kb_cmp   kb_cmp   0 0    sg13_lv_nmos w=2u l=1u ng=1

* nominal code 3
xbp2    p2       0        vdd 0  sg13g2_buf_1
xbp1    p1       vdd      vdd 0  sg13g2_buf_1
xbp0    p0       vdd      vdd 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Lock-like pulses: ref and fb aligned
* -----------------------------------------------------------------------------
Vref    ref_src  0        pulse(0 {vdd} {first} 100p 100p 4.9n {period})
Vfb     fb_src   0        pulse(0 {vdd} {first} 100p 100p 4.9n {period})
Rref    ref_src  ref_in   50
Rfb     fb_src   fb_in    50
xbref   ref      ref_in   vdd 0  sg13g2_buf_2
xbfb    fb       fb_in    vdd 0  sg13g2_buf_2
xbclk   clk      ref_in   vdd 0  sg13g2_inv_2
xpfd    vdd 0 ref fb up  upb  dn  dnb  cp_en  pfd

* The twin has buffers of its own, because the detector under test loads its
* edges differently in reset and would move the twin's at enable.
Rrefk   ref_src  ref_ink  50
Rfbk    fb_src   fb_ink   50
xbrefk  refk     ref_ink  vdd 0  sg13g2_buf_2
xbfbk   fbk      fb_ink   vdd 0  sg13g2_buf_2
* same load on ref_ink as the enable flop's clock on ref_in
xbclkk  clkk     ref_ink  vdd 0  sg13g2_inv_2
xpfdk   vdd 0 refk fbk upk upbk dnk dnbk vdd  pfd

* -----------------------------------------------------------------------------
* Pump enable from a flop on the falling edge of ref, as the logic drives it
* into the detector
* -----------------------------------------------------------------------------
Vrst    rst_src  0        pwl(0 0 5n 0 5.1n {vdd})
Varm    arm_src  0        pwl(0 0 {arm} 0 {arm+100p} {vdd})
Rrst    rst_src  rst_in   50
Rarm    arm_src  arm_in   50
xen     cp_en cp_enb clk arm_in rst_in vdd 0  sg13g2_dfrbp_1

* -----------------------------------------------------------------------------
* Pump under test and a twin enabled throughout
* -----------------------------------------------------------------------------
* The twin has its own bias and detector and starts pumping from the preset
* at the first edge, as the pump under test would if enabling it added
* nothing. Each filter drives the oscillator's control input, 5.6 pF at tt,
* as cap_cmim and the varactor's share.
xcp     vdd 0 up  upb  dn  dnb  ib_cp  p2 p1 p0 0 cp_out   cp
xlf     vdd 0 cp_out  vctrl  0  loop_filter
xcctl   vctrl    0        cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvar    vctrl    0        0.6p

xcpk    vdd 0 upk upbk dnk dnbk ib_cpk p2 p1 p0 0 cp_outk  cp
xlfk    vdd 0 cp_outk vctrlk 0  loop_filter
xcctlk  vctrlk   0        cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvark   vctrlk   0        0.6p

* Preset: every filter node at the level, as the loop holds it in lock or the
* force start leaves it at release.
.ic v(cp_out)={level}  v(vctrl)={level}  v(xlf.nz)={level}
.ic v(cp_outk)={level} v(vctrlk)={level} v(xlfk.nz)={level}
.options method=trap

* -----------------------------------------------------------------------------
* Enable step at three levels
* -----------------------------------------------------------------------------
* The enable rises mid-cycle, before the ref edge of cycle 30. Both vctrl are
* sampled once a cycle, 100 ps before each ref edge at the source. The step is
* the largest difference between the move of vctrl from cycle 30 and the
* twin's move over as many cycles from the first edge, so the ripple, the
* static offset's drop across R1 and its ramp, which the loop nulls in lock
* and static_offset bounds, fall out. The times below repeat the parameters
* above.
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
  save v(vctrl) v(vctrlk)
  tran 10p 1.402u 0 100p
  linearize v(vctrl) v(vctrlk)
  let dt = time[1] - time[0]
  let period = 10n
  let first = 2n
  let cycles = floor((length(time) * dt - first) / period + 0.5)
  let enabled = 30
  let pumped = vector(cycles)
  let twin = vector(cycles)
  let k = 0
  while k lt cycles
    let index = floor((k * period + first - 100p) / dt + 0.5)
    let pumped[k] = v(vctrl)[index]
    let twin[k] = v(vctrlk)[index]
    let k = k + 1
  end

  let step = 0
  let k = 1
  while k lt cycles - enabled
    let change = pumped[enabled + k] - pumped[enabled] - twin[k] + twin[0]
    if abs(change) gt abs(step)
      let step = change
    end
    let k = k + 1
  end
  let step_mv = 1000 * step
  let offset_mv = 1000 * (twin[cycles - enabled - 1] - twin[0])
  echo "step_{$name}_mv = $&step_mv"
  echo "twin_{$name}_mv = $&offset_mv"
  set result = "$&step_mv"
  setplot const
  let size = abs($result)
  if size gt worst
    let worst = size
  end
  destroy all
end
let enable_step_mv = worst
echo "enable_step_mv = $&enable_step_mv"
.endc

.end
