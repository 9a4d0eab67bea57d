lock_window bench: late flag against phase offset, window estimate
* ============================================================================
* lock_window.sp           Lock window flag and width sweep
* ============================================================================

.param perr   = 0
.param period = 10n
.param edge   = 100p
.param start  = 1n

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Positive error: ref leads fb, so up is the wider pulse.
vref   ref_src 0 pulse(0 {vdd} {start}      {edge} {edge} {period/2-edge} {period})
vfb    fb_src  0 pulse(0 {vdd} {start+perr} {edge} {edge} {period/2-edge} {period})
rref   ref_src ref_in 50
rfb    fb_src  fb_in  50

* kit buffers stand in for ref_buf and the divider output stage
xbref  ref ref_in vdd 0 sg13g2_buf_1
xbfb   fb  fb_in  vdd 0 sg13g2_buf_1

* ref also clocks the window, so fb gets the same inverter load to keep
* zero error at equal pulse widths
xmatch fb_load fb vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Detector, window and loads
* ----------------------------------------------------------------------------
xpfd   vdd 0 ref fb up upb dn dnb vdd win_up win_dn pfd
xlock  vdd 0 win_up win_dn ref late lock_window

* pump switch gates and the logic input
cup    up  0 10f
cupb   upb 0 10f
cdn    dn  0 10f
cdnb   dnb 0 10f
xload  late_in late vdd 0 sg13g2_buf_1

.options method=trap noinit
.tran 5p 17n

* ----------------------------------------------------------------------------
* Sweep and window search
* ----------------------------------------------------------------------------
* Each run covers two reference cycles, and late is read after the second
* falling edge of ref, so it reflects the pulses at 11 ns. One run with no
* error, which prints late and the width difference there, is followed by a
* bisection of five steps on each sign.
.control
alterparam perr = 0
reset
run
meas tran supply avg v(vdd) from=0.2n to=0.8n
meas tran level avg v(late) from=16.6n to=17n
meas tran up_rise when v(win_up)=supply/2 rise=1 from=10.5n to=16n
meas tran up_fall when v(win_up)=supply/2 fall=1 from=10.5n to=16n
meas tran dn_rise when v(win_dn)=supply/2 rise=1 from=10.5n to=16n
meas tran dn_fall when v(win_dn)=supply/2 fall=1 from=10.5n to=16n
let flag = level gt supply/2
let difference = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
echo late_zero = $&flag
echo difference_zero_ps = $&difference
setplot const

* bisection state lives in the const plot, so every run can see it
setplot const
foreach sign 1 -1
  let inside  = 0
  let outside = 160p
  let difference_in  = 0
  let difference_out = 160
  let step = 0
  while step < 5
    let error = $sign*(inside + outside)/2
    alterparam perr = $&error
    reset
    run
    meas tran supply avg v(vdd) from=0.2n to=0.8n
    meas tran level avg v(late) from=16.6n to=17n
    meas tran up_rise when v(win_up)=supply/2 rise=1 from=10.5n to=16n
    meas tran up_fall when v(win_up)=supply/2 fall=1 from=10.5n to=16n
    meas tran dn_rise when v(win_dn)=supply/2 rise=1 from=10.5n to=16n
    meas tran dn_fall when v(win_dn)=supply/2 fall=1 from=10.5n to=16n
    let difference = abs((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
    let error_ps = error*1e12
    echo bisection: error $&error_ps ps, width difference $&difference ps, late $&level V
    if level gt supply/2
      let outside = abs(error)
      let difference_out = difference
    else
      let inside = abs(error)
      let difference_in = difference
    end
    let step = step + 1
  end
  let window = (difference_in + difference_out)/2
  if $sign gt 0
    echo window_lead_ps = $&window
  else
    echo window_lag_ps = $&window
  end
end
.endc

.end
