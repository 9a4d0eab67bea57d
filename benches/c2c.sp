c2c bench, duty cycle, edge and power at 1.6 and 3.2 GHz
* ==============================================================================
* c2c.sp                 CML-to-CMOS buffer bench
* ==============================================================================

.param fdiv  = 1.6g
.param ftank = 3.2g

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd1  vdd1  0  {vdd}
vdd2  vdd2  0  {vdd}
vmid  half  0  {vdd/2}

* ------------------------------------------------------------------------------
* 1.6 GHz buffer, CML source of div2
* ------------------------------------------------------------------------------
vcm1  cm1   0    0.9
vsp1  sp1   cm1  sin(0  0.2 {fdiv})
vsn1  sn1   cm1  sin(0 -0.2 {fdiv})
rsp1  sp1   inp1 200
rsn1  sn1   inn1 200
xdiv  vdd1  0    inp1 inn1 out1 c2c
cl1   out1  0    100f

* ------------------------------------------------------------------------------
* 3.2 GHz buffer, tank source at vdd
* ------------------------------------------------------------------------------
vsp2  sp2   vdd2 sin(0  0.4 {ftank})
vsn2  sn2   vdd2 sin(0 -0.4 {ftank})
rsp2  sp2   inp2 300
rsn2  sn2   inn2 300
xtank vdd2  0    inp2 inn2 out2 c2c
cl2   out2  0    100f

* Steps of 1 ps hold the edge times to 0.3 % of the 3.2 GHz period.
.options method=trap
.tran 1p 12n

* ------------------------------------------------------------------------------
* Measurements after 10 ns of settling
* ------------------------------------------------------------------------------
.control
run
wrdata c2c_out v(out1) v(out2)
let v10 = 0.1*v(vdd1)[0]
let v90 = 0.9*v(vdd1)[0]

* duty and 10-90 % rise of out1 (1.6 GHz, cycle 17) and out2 (3.2 GHz, cycle 33)
meas tran rise_a when v(out1)=v(half) rise=17
meas tran fall_a when v(out1)=v(half) fall=17
meas tran fall_b when v(out1)=v(half) fall=18
meas tran next_a when v(out1)=v(half) rise=18
let width = fall_a - rise_a
if width < 0
  let width = fall_b - rise_a
end
let duty_pct = 100*width/(next_a - rise_a)
meas tran start_a when v(out1)=$&v10 rise=17
meas tran end_a when v(out1)=$&v90 rise=1 td=$&start_a
let rise_ps = (end_a - start_a)*1e12
meas tran idd_a avg i(vdd1) from=10n to=12n
let power_mw = -idd_a*v(vdd1)[0]*1e3

meas tran rise_c when v(out2)=v(half) rise=33
meas tran fall_c when v(out2)=v(half) fall=33
meas tran fall_d when v(out2)=v(half) fall=34
meas tran next_c when v(out2)=v(half) rise=34
let width = fall_c - rise_c
if width < 0
  let width = fall_d - rise_c
end
let duty_3g2_pct = 100*width/(next_c - rise_c)
meas tran start_c when v(out2)=$&v10 rise=33
meas tran end_c when v(out2)=$&v90 rise=1 td=$&start_c
let rise_3g2_ps = (end_c - start_c)*1e12
meas tran idd_c avg i(vdd2) from=10n to=12n
let power_3g2_mw = -idd_c*v(vdd2)[0]*1e3

echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "power_mw = $&power_mw"
echo "duty_3g2_pct = $&duty_3g2_pct"
echo "rise_3g2_ps = $&rise_3g2_ps"
echo "power_3g2_mw = $&power_3g2_mw"
.endc

.end
