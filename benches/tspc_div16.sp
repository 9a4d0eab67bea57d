tspc_div16 bench, output and tap frequency and power, 1.43 to 1.8 GHz input
* ==============================================================================
* tspc_div16.sp          TSPC divide-by-16 bench
* ==============================================================================

.param fmid  = 1.6g
.param flow  = 1.43g
.param fhigh = 1.8g

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd1  vdd1  0  {vdd}
vdrv  vdrv  0  {vdd}
vdd2  vdd2  0  {vdd}
vmid  half  0  {vdd/2}

* ------------------------------------------------------------------------------
* Clock drivers, 40 ps edges into a kit inverter loaded like out_1g6
* ------------------------------------------------------------------------------
vck1  ck1 0 pulse(0 {vdd} 0.1n 40p 40p {0.5/fmid-40p} {1/fmid})
vck2  ck2 0 pulse(0 {vdd} 0.1n 40p 40p {0.5/flow-40p} {1/flow})
vck3  ck3 0 pulse(0 {vdd} 0.1n 40p 40p {0.5/fhigh-40p} {1/fhigh})
xdrv1 in1 ck1 vdrv 0 sg13g2_inv_8
xdrv2 in2 ck2 vdrv 0 sg13g2_inv_8
xdrv3 in3 ck3 vdrv 0 sg13g2_inv_8
cin1  in1 0 100f
cin2  in2 0 100f
cin3  in3 0 100f

* ------------------------------------------------------------------------------
* Dividers, each output on a pfd flip-flop clock pin and the taps on logic gates
* ------------------------------------------------------------------------------
* The taps' runs to the logic are among the cell's own wire loads.
xmid  vdd1 0 in1 out1 tap1 tap8_1 tspc_div16
xlow  vdd2 0 in2 out2 tap2 tap8_2 tspc_div16
xhigh vdd2 0 in3 out3 tap3 tap8_3 tspc_div16
xff1  q1 qn1 out1 qn1 vdrv vdrv 0 sg13g2_dfrbp_1
xff2  q2 qn2 out2 qn2 vdd2 vdd2 0 sg13g2_dfrbp_1
xff3  q3 qn3 out3 qn3 vdd2 vdd2 0 sg13g2_dfrbp_1
xlog1 tl1 tap1 vdrv 0 sg13g2_inv_1
xlog2 tl2 tap2 vdd2 0 sg13g2_inv_1
xlog3 tl3 tap3 vdd2 0 sg13g2_inv_1
xlog4 tl4 tap8_1 vdrv 0 sg13g2_inv_1
xlog5 tl5 tap8_2 vdd2 0 sg13g2_inv_1
xlog6 tl6 tap8_3 vdd2 0 sg13g2_inv_1

* Dynamic nodes float in the DC operating point, which then fails at -40 C. A 1 Gohm shunt on every
* node lets it converge, and its nanoamp leakage is negligible against the divider currents.
.options method=trap rshunt=1e9
.tran 10p 62n

* ------------------------------------------------------------------------------
* Measurements over the last 40 ns
* ------------------------------------------------------------------------------
.control
run
wrdata tspc_out v(out1) v(tap1) v(out2) v(out3)

meas tran out_a when v(out1)=v(half) rise=2
meas tran out_b when v(out1)=v(half) rise=5
let fout_mhz = 3e-6/(out_b - out_a)
meas tran tap_a when v(tap1)=v(half) rise=5
meas tran tap_b when v(tap1)=v(half) rise=17
let ftap_mhz = 12e-6/(tap_b - tap_a)
meas tran idd_a avg i(vdd1) from=22n to=62n
let power_mw = -idd_a*v(vdd1)[0]*1e3

meas tran low_a when v(out2)=v(half) rise=2
meas tran low_b when v(out2)=v(half) rise=5
let fout_low_mhz = 3e-6/(low_b - low_a)
meas tran high_a when v(out3)=v(half) rise=2
meas tran high_b when v(out3)=v(half) rise=5
let fout_high_mhz = 3e-6/(high_b - high_a)

* tap buffers, from each stage's state to its tap, rising and falling
let half = v(half)[0]
meas tran q1_rise when v(xmid.q1)=$&half rise=20
meas tran q1_fall when v(xmid.q1)=$&half fall=20
meas tran t8_rise when v(tap8_1)=$&half rise=1 td=$&q1_rise
meas tran t8_fall when v(tap8_1)=$&half fall=1 td=$&q1_fall
meas tran q2_rise when v(xmid.q2)=$&half rise=10
meas tran q2_fall when v(xmid.q2)=$&half fall=10
meas tran t4_rise when v(tap1)=$&half rise=1 td=$&q2_rise
meas tran t4_fall when v(tap1)=$&half fall=1 td=$&q2_fall
let tap800_delay_ps = 1e12*max(t8_rise - q1_rise, t8_fall - q1_fall)
let tap400_delay_ps = 1e12*max(t4_rise - q2_rise, t4_fall - q2_fall)

* q2 moves on the rise of q1, so tap400 follows tap800's rise by the second stage's delay
let clock_search = q2_rise - 400e-12
meas tran q1_clock when v(xmid.q1)=$&half rise=1 td=$&clock_search
meas tran t8_clock when v(tap8_1)=$&half rise=1 td=$&q1_clock
let tap_skew_ps = 1e12*(t4_rise - t8_clock)

echo "fout_mhz = $&fout_mhz"
echo "ftap_mhz = $&ftap_mhz"
echo "power_mw = $&power_mw"
echo "fout_low_mhz = $&fout_low_mhz"
echo "fout_high_mhz = $&fout_high_mhz"
echo "tap800_delay_ps = $&tap800_delay_ps"
echo "tap400_delay_ps = $&tap400_delay_ps"
echo "tap_skew_ps = $&tap_skew_ps"
.endc

.end
