* amp_det bench: trip swing, response time and power
* ==============================================================================
* amp_det.sp              amplitude detector bench
* ==============================================================================

.param ftank  = 3.2g
.param dwell  = 30n
.param base   = 0.56
.param stride = 0.02
.param pulse  = 0
.param ton    = 60n
.param toff   = 120n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* iref stands in for ic_bias and runs from its own source, so power_uw is the
* block alone.
vdd   vdd   0  {vdd}
vbias vbias 0  {vdd}
vmid  half  0  {vdd/2}
iref  vbias ib 20u

* ------------------------------------------------------------------------------
* Tank, 300 ohm each side
* ------------------------------------------------------------------------------
* swing is the differential peak in volts. It changes only at multiples of the
* dwell and of ton and toff, which are whole tank cycles, so every change lands
* on a zero crossing of the sine.
bamp  swing 0    v = {base} + {stride}*floor(time/{dwell}) + {pulse}*(time >= {ton})*(time < {toff})
bsp   sp    vdd  v =  0.5*v(swing)*sin(6.283185307*{ftank}*time)
bsn   sn    vdd  v = -0.5*v(swing)*sin(6.283185307*{ftank}*time)
rsp   sp    outp 300
rsn   sn    outn 300

* ------------------------------------------------------------------------------
* Reference clock, 100 ps edges through 50 ohm
* ------------------------------------------------------------------------------
vck   ck0   0    pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rck   ck0   clk  50

* ------------------------------------------------------------------------------
* Block and logic input load
* ------------------------------------------------------------------------------
xdut  vdd   0    outp outn ib clk cmp amp_det
xload cmp_l cmp  vdd  0    sg13g2_inv_1
cl    cmp   0    3f

.options method=trap

* ------------------------------------------------------------------------------
* Trip search and response
* ------------------------------------------------------------------------------
* Each step lasts three clocks, and the block answers within two, so the first
* step with cmp high is the trip. The fine pass repeats the last coarse step
* below the trip, then climbs in 4 mV steps.
.control
save v(cmp) v(half) v(swing) i(vdd)
set coarse = 0.02
set fine = 0.004
set start = 0.56

* coarse pass, 0.56 to 1.04 V
tran 6.25p 750n 0 6.25p
meas tran tcoarse when v(cmp)=v(half) rise=1
meas tran icell avg i(vdd) from=30n to=300n
let power_uw = -icell*v(half)[0]*2*1e6
print power_uw
let below = $start + $coarse*(floor(tcoarse/30e-9) - 1)
set below = "$&below"

* fine pass
alterparam base = $below
alterparam stride = $fine
reset
tran 6.25p 180n 0 6.25p
meas tran tfine when v(cmp)=v(half) rise=1
let trip_mv = 1000*($below + $fine*floor(tfine/30e-9))
print trip_mv

* step from 0.64 to 0.96 V at 60 ns and back at 120 ns
alterparam base = 0.64
alterparam stride = 0
alterparam pulse = 0.32
reset
tran 6.25p 180n 0 6.25p
meas tran tup when v(cmp)=v(half) rise=1 from=60n
meas tran tdown when v(cmp)=v(half) fall=1 from=120n
let response_up_cycles = (tup - 60e-9)/10e-9
let response_down_cycles = (tdown - 120e-9)/10e-9
print response_up_cycles response_down_cycles
.endc

.end
