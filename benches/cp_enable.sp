cp_enable bench: vctrl step at pump enable and at pump code steps in lock
* =============================================================================
* cp_enable.sp             vctrl step at pump enable and code steps
* =============================================================================

.param offset = 0
.param level  = {vdd/2 + offset}
.param period = 10n
.param first  = 2n
.param arm    = 15n
.param up     = 10u
.param down   = 20u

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

* twin at code 3
xbp2k   p2k      0        vdd 0  sg13g2_buf_1
xbp1k   p1k      vdd      vdd 0  sg13g2_buf_1
xbp0k   p0k      vdd      vdd 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Lock-like pulses: ref and fb aligned
* -----------------------------------------------------------------------------
Vref    ref_src  0        pulse(0 {vdd} {first} 100p 100p 4.9n {period})
Vfb     fb_src   0        pulse(0 {vdd} {first} 100p 100p 4.9n {period})
Rref    ref_src  ref_in   50
Rfb     fb_src   fb_in    50
* tspc_div16's output stage, xout1 and xout2 with Cw16 and Cw17, for fb and
* for ref alike. ref_buf's detector branch gives ref the same edge, and like
* stages keep the aligned sources aligned at the detector.
xbrefi  ref_n    ref_in   vdd 0  sg13g2_inv_1
crefi   ref_n    0        1.1f
xbref   ref      ref_n    vdd 0  sg13g2_inv_2
crefw   ref      0        7f
xbfbi   fb_n     fb_in    vdd 0  sg13g2_inv_1
cfbi    fb_n     0        1.1f
xbfb    fb       fb_n     vdd 0  sg13g2_inv_2
cfbw    fb       0        7f
xbclk   clk      ref_in   vdd 0  sg13g2_inv_2
xpfd    vdd 0 ref fb up  upb  dn  dnb  cp_en  win_up  win_dn  pfd

* The twin has buffers of its own, because the detector under test loads its
* edges differently in reset and would move the twin's at enable.
Rrefk   ref_src  ref_ink  50
Rfbk    fb_src   fb_ink   50
xbrefik ref_nk   ref_ink  vdd 0  sg13g2_inv_1
crefik  ref_nk   0        1.1f
xbrefk  refk     ref_nk   vdd 0  sg13g2_inv_2
crefwk  refk     0        7f
xbfbik  fb_nk    fb_ink   vdd 0  sg13g2_inv_1
cfbik   fb_nk    0        1.1f
xbfbk   fbk      fb_nk    vdd 0  sg13g2_inv_2
cfbwk   fbk      0        7f
* same load on ref_ink as the enable flop's clock on ref_in
xbclkk  clkk     ref_ink  vdd 0  sg13g2_inv_2
xpfdk   vdd 0 refk fbk upk upbk dnk dnbk vdd  win_upk win_dnk pfd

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
* Pump code from a flop on the rising edge of ref, as a PUMP write reaches
* the pump: code 3 in reset, code 4 from the edge after up and back to 3
* from the edge after down
* -----------------------------------------------------------------------------
xbcode  clkp     ref_in   vdd 0  sg13g2_buf_2
xbcodek clkpk    ref_ink  vdd 0  sg13g2_buf_2
Vcode   code_src 0        pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
Rcode   code_src code_in  50
xcode   code4 code3 clkp code_in rst_in vdd 0  sg13g2_dfrbp_1
xbp2    p2       code4    vdd 0  sg13g2_buf_1
xbp1    p1       code3    vdd 0  sg13g2_buf_1
xbp0    p0       code3    vdd 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Pump under test and a twin enabled throughout
* -----------------------------------------------------------------------------
* The twin has its own bias and detector and starts pumping from the preset
* at the first edge, as the pump under test would if enabling it added
* nothing. Each filter drives the oscillator's control input, 5.6 pF at tt,
* as cap_cmim and the varactor's share.
xcp     vdd 0 up  upb  dn  dnb  ib_cp  p2 p1 p0 0 cp_out   cp
xlf     vdd 0 cp_out  vctrl  0 0 0  loop_filter
xcctl   vctrl    0        cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvar    vctrl    0        0.6p

xcpk    vdd 0 upk upbk dnk dnbk ib_cpk p2k p1k p0k 0 cp_outk  cp
xlfk    vdd 0 cp_outk vctrlk 0 0 0  loop_filter
xcctlk  vctrlk   0        cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvark   vctrlk   0        0.6p

* Preset: every filter node at the level, as the loop holds it in lock or the
* force start leaves it at release.
.ic v(cp_out)={level}  v(vctrl)={level}  v(xlf.nz)={level}
.ic v(cp_outk)={level} v(vctrlk)={level} v(xlfk.nz)={level}
.options method=trap

* -----------------------------------------------------------------------------
* Enable step at three levels, code steps at vdd/2
* -----------------------------------------------------------------------------
* The enable rises mid-cycle, before the ref edge of cycle 2. Both vctrl are
* sampled once a cycle, 100 ps before each ref edge at the source. The step is
* the largest difference over 10 cycles between the move of vctrl from cycle 2
* and the twin's move over as many cycles from the first edge, so the ripple,
* the static offset's drop across R1 and its ramp, which the loop nulls in lock
* and static_offset bounds, fall out.
*
* No node is preset for the early enable. The held pump sees no pulses and its
* bias is on from the operating point, so its vp, nb and dummy nodes moved by
* less than 0.1 uV between the operating point and cycle 10 at tt. Two held
* cycles leave the state that ten did.
*
* The mid run goes on into the code steps, with the code at 4 from the edge of
* cycle 12 and back at 3 from cycle 32. Each step is the largest difference
* between the two pumps' moves from its cycle, over the 20 cycles up to the
* step back for the first and over 10 cycles for the second. Both steps peak
* in their second cycle and decay over about 10. The step back waits 20 cycles
* so that the first step's tail has left its start. At code 4 the pump's
* static offset ramps vctrl a quarter faster than the twin's, which is below
* 0.1 mV over 20 cycles at the offsets that static_offset allows. The times
* below repeat the parameters above.
*
* The tolerances are the pump bench's. At the default reltol and chgtol the
* integration error on the filter's 0.6 V reached 0.5 mV, and the twin's own
* vctrl jumped when the other pump was enabled.
.options reltol=1e-4 chgtol=1e-16
.control
set noaskquit
let worst = 0
foreach where 1 2 3
  if $where eq 1
    set name = low
    set stop = 122n
    alterparam offset = -0.15
    alterparam up = 10u
    alterparam down = 20u
  end
  if $where eq 2
    set name = high
    set stop = 122n
    alterparam offset = 0.15
    alterparam up = 10u
    alterparam down = 20u
  end
  if $where eq 3
    set name = mid
    set stop = 422n
    alterparam offset = 0
    alterparam up = 115n
    alterparam down = 315n
  end
  reset
  save v(vctrl) v(vctrlk)
  tran 10p $stop 0 100p
  rusage time
  linearize v(vctrl) v(vctrlk)

  * once-a-cycle samples
  let dt = time[1] - time[0]
  let period = 10n
  let first = 2n
  let cycles = floor((time[length(time) - 1] - first + 100p) / period) + 1
  let pumped = vector(cycles)
  let twin = vector(cycles)
  let k = 0
  while k lt cycles
    let index = floor((k * period + first - 100p) / dt + 0.5)
    let pumped[k] = v(vctrl)[index]
    let twin[k] = v(vctrlk)[index]
    let k = k + 1
  end

  * enable step
  let enabled = 2
  let step = 0
  let k = 1
  while k le 10
    let change = pumped[enabled + k] - pumped[enabled] - twin[k] + twin[0]
    if abs(change) gt abs(step)
      let step = change
    end
    let k = k + 1
  end
  let step_mv = 1000 * step
  let offset_mv = 1000 * (twin[10] - twin[0])
  echo "step_{$name}_mv = $&step_mv"
  echo "twin_{$name}_mv = $&offset_mv"

  * code steps 3 to 4 and 4 to 3
  if $where eq 3
    let rise = 0
    let fall = 0
    let k = 1
    while k le 20
      let change = pumped[12 + k] - pumped[12] - twin[12 + k] + twin[12]
      if abs(change) gt abs(rise)
        let rise = change
      end
      let k = k + 1
    end
    let k = 1
    while k le 10
      let change = pumped[32 + k] - pumped[32] - twin[32 + k] + twin[32]
      if abs(change) gt abs(fall)
        let fall = change
      end
      let k = k + 1
    end
    let code_up_mv = 1000 * rise
    let code_down_mv = 1000 * fall
    let code_step_mv = 1000 * abs(rise)
    if abs(fall) gt abs(rise)
      let code_step_mv = 1000 * abs(fall)
    end
    echo "code_up_mv = $&code_up_mv"
    echo "code_down_mv = $&code_down_mv"
    echo "code_step_mv = $&code_step_mv"
  end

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
rusage all
.endc

.end
