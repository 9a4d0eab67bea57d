* loop_filter.sp         preset settling of the loop filter from the rails

.param tstop=1u

* supply and preset drive
Vdd vdd 0 {vdd}
Vpre pre_src 0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
Rpre pre_src pre_in 50
xdrv preset pre_in vdd 0 sg13g2_buf_1

* filter, oscillator control input and an idle pump node
xdut  vdd 0 cp_out vctrl preset loop_filter
xcctl vctrl 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
cvar  vctrl 0 0.6p

* worst start: the nodes at opposite rails
.ic v(xdut.nz)=0 v(cp_out)=0 v(vctrl)={vdd}

.options method=trap
.tran 2n {tstop} uic

.control
run
meas tran vz      find v(xdut.nz) at=1u
meas tran vcp     find v(cp_out) at=1u
meas tran vc      find v(vctrl) at=1u
meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let preset_error_mv = 1000*max(abs(vz - half), max(abs(vcp - half), abs(vc - half)))
print preset_error_mv
.endc
.end
