pfd bench: pulse widths and overlap for zero, lead and lag
* ============================================================================
* pfd.sp                   PFD pulse widths at three phase errors
* ============================================================================

.param perr   = 200p
.param period = 10n
.param edge   = 100p
.param start  = 2n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Each feedback copy is offset by its own phase error (positive error: ref
* leads, so up is the wider pulse).
vref   ref_src 0 pulse(0 {vdd} {start}        {edge} {edge} {period/2-edge} {period})
vfb0   fb0_src 0 pulse(0 {vdd} {start}        {edge} {edge} {period/2-edge} {period})
vfb1   fb1_src 0 pulse(0 {vdd} {start+perr}   {edge} {edge} {period/2-edge} {period})
vfb2   fb2_src 0 pulse(0 {vdd} {start-perr}   {edge} {edge} {period/2-edge} {period})

rref0  ref_src ref0_in 50
rref1  ref_src ref1_in 50
rref2  ref_src ref2_in 50
rfb0   fb0_src fb0_in 50
rfb1   fb1_src fb1_in 50
rfb2   fb2_src fb2_in 50

* kit buffers stand in for ref_buf and the divider output stage
xbref0 ref0 ref0_in vdd 0 sg13g2_buf_1
xbref1 ref1 ref1_in vdd 0 sg13g2_buf_1
xbref2 ref2 ref2_in vdd 0 sg13g2_buf_1
xbfb0  fb0 fb0_in vdd 0 sg13g2_buf_1
xbfb1  fb1 fb1_in vdd 0 sg13g2_buf_1
xbfb2  fb2 fb2_in vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Detectors under test
* ----------------------------------------------------------------------------
xzero  vdd 0 ref0 fb0 up0 upb0 dn0 dnb0 vdd win_up0 win_dn0 pfd
xlead  vdd 0 ref1 fb1 up1 upb1 dn1 dnb1 vdd win_up1 win_dn1 pfd
xlag   vdd 0 ref2 fb2 up2 upb2 dn2 dnb2 vdd win_up2 win_dn2 pfd

* pump switch gates
cup0   up0  0 10f
cupb0  upb0 0 10f
cdn0   dn0  0 10f
cdnb0  dnb0 0 10f
cup1   up1  0 10f
cupb1  upb1 0 10f
cdn1   dn1  0 10f
cdnb1  dnb1 0 10f
cup2   up2  0 10f
cupb2  upb2 0 10f
cdn2   dn2  0 10f
cdnb2  dnb2 0 10f

.options method=trap
.tran 2p 34n

.control
run
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* Third reference cycle, edge at 22 ns, well after start-up
foreach case 0 1 2
  meas tran rise_up  when v(up$case)=half rise=1 from=21n to=29n
  meas tran fall_up  when v(up$case)=half fall=1 from=21n to=29n
  meas tran rise_dn  when v(dn$case)=half rise=1 from=21n to=29n
  meas tran fall_dn  when v(dn$case)=half fall=1 from=21n to=29n
  meas tran fall_upb when v(upb$case)=half fall=1 from=21n to=29n
  meas tran fall_dnb when v(dnb$case)=half fall=1 from=21n to=29n
  meas tran rise_upb when v(upb$case)=half rise=1 from=21n to=29n
  meas tran rise_dnb when v(dnb$case)=half rise=1 from=21n to=29n
  meas tran peak_up  max v(up$case) from=21n to=29n
  meas tran peak_dn  max v(dn$case) from=21n to=29n
  meas tran low_upb  min v(upb$case) from=21n to=29n
  meas tran low_dnb  min v(dnb$case) from=21n to=29n

  let last_rise = rise_up
  if rise_dn > rise_up
    let last_rise = rise_dn
  end
  let first_fall = fall_up
  if fall_dn < fall_up
    let first_fall = fall_dn
  end

  let width_up = (fall_up - rise_up)*1e12
  let width_dn = (fall_dn - rise_dn)*1e12
  let overlap  = (first_fall - last_rise)*1e12
  let skew_up  = (fall_upb - rise_up)*1e12
  let skew_dn  = (fall_dnb - rise_dn)*1e12
  let skew_upf = (rise_upb - fall_up)*1e12
  let skew_dnf = (rise_dnb - fall_dn)*1e12
  let swing_up = (peak_up - low_upb)/supply
  let swing_dn = (peak_dn - low_dnb)/supply

  set tag = ""
  if $case = 1
    set tag = "_lead"
  end
  if $case = 2
    set tag = "_lag"
  end
  echo up{$tag}_ps = $&width_up
  echo dn{$tag}_ps = $&width_dn
  echo reset{$tag}_ps = $&overlap
  echo skew_up{$tag}_ps = $&skew_up
  echo skew_dn{$tag}_ps = $&skew_dn
  echo skew_up_fall{$tag}_ps = $&skew_upf
  echo skew_dn_fall{$tag}_ps = $&skew_dnf
  echo swing_up{$tag} = $&swing_up
  echo swing_dn{$tag} = $&swing_dn
end
.endc

.end
