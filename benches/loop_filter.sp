loop_filter bench, preset settling from the rails and between taps
* =============================================================================
* loop_filter.sp         Loop filter preset: rails and tap changes
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and logic drive, each through 50 ohm and a kit buffer
* -----------------------------------------------------------------------------

* preset from 10 ns, vdd/2 until 1 us, then a tap every 0.3 us:
* low, high, low, mid, high, mid
Vdd   vdd      0 {vdd}
Vpre  pre_src  0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
Vlow  low_src  0 pwl(0 0 1u 0 1.0001u {vdd} 1.3u {vdd} 1.3001u 0 1.6u 0 1.6001u {vdd} 1.9u {vdd} 1.9001u 0)
Vhigh high_src 0 pwl(0 0 1.3u 0 1.3001u {vdd} 1.6u {vdd} 1.6001u 0 2.2u 0 2.2001u {vdd} 2.5u {vdd} 2.5001u 0)
Rpre  pre_src  pre_in  50
Rlow  low_src  low_in  50
Rhigh high_src high_in 50
xdrv  preset      pre_in  vdd 0 sg13g2_buf_1
xdrvl preset_low  low_in  vdd 0 sg13g2_buf_1
xdrvh preset_high high_in vdd 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Filter, oscillator control input and an idle pump node
* -----------------------------------------------------------------------------

xdut  vdd 0 cp_out vctrl preset preset_low preset_high loop_filter
xcctl vctrl 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvar  vctrl 0 0.6p

* AC drive of the pump node for the impedance, with a DC path to vdd/2 for its operating point
Iac   0 cp_out dc 0 ac 1
Vmid  mid 0 {vdd/2}
Rmid  mid cp_out 1g

* Worst start: the nodes at opposite rails. cap_cmim keeps its charge on an inner node behind 55 mohm, which
* uic would start at 0 V, so the control input's inner node is set as well.
.ic v(xdut.nz)=0 v(cp_out)=0 v(vctrl)={vdd} v(xcctl.1)={vdd}

.options method=trap
.tran 2n 2.8u 0 5n uic

* -----------------------------------------------------------------------------
* Worst node against its level at the end of each step
* -----------------------------------------------------------------------------

.control
run
meas tran vsupply find v(vdd) at=1u
let tap_error_mv = 0
let low = 5*vsupply/12
let half = vsupply/2
let high = 7*vsupply/12
compose levels values $&low $&high $&low $&half $&high $&half

* rails to vdd/2
meas tran vz find v(xdut.nz) at=1u
meas tran vcp find v(cp_out) at=1u
meas tran vc find v(vctrl) at=1u
let preset_error_mv = 1000*max(abs(vz - half), max(abs(vcp - half), abs(vc - half)))
print preset_error_mv

* tap changes
foreach step 1 2 3 4 5 6
  let index = $step - 1
  let at = 1.3e-6 + 0.3e-6*index
  let level = levels[index]
  meas tran nz_end find v(xdut.nz) at=$&at > /dev/null
  meas tran cp_end find v(cp_out) at=$&at > /dev/null
  meas tran vc_end find v(vctrl) at=$&at > /dev/null
  let error = 1000*max(abs(nz_end - level), max(abs(cp_end - level), abs(vc_end - level)))
  echo "tap step $step: $&error mV"
  let tap_error_mv = max(tap_error_mv, error)
end
print tap_error_mv

* -----------------------------------------------------------------------------
* Impedance at the pump node near the loop bandwidth, preset released
* -----------------------------------------------------------------------------

ac dec 10 10k 10meg
meas ac z100k find vm(cp_out) at=100k
meas ac z1meg find vm(cp_out) at=1meg
let filter_kohm = z1meg/1000
print filter_kohm
.endc
.end
