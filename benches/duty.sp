* duty.sp                1.6 GHz output duty cycle: div2 and its c2c buffer

* supply and bias
Vdd    vdd    0      {vdd}
xbias  vdd 0 vdd ib_tail ib_cp ib_cml ib_cmp ic_bias
xtl    ib_tail ib_tail 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcl    ib_cp   ib_cp   0 0 sg13_lv_nmos w=2u l=1u ng=1
xal    ib_cmp  ib_cmp  0 0 sg13_lv_nmos w=2u l=1u ng=1

* tank-like drive: 0.8 V differential peak about vdd through the tank's 300 ohm
Vtank  tank   0      {vdd}
Vinp   srcp   tank   sin(0 0.4 3.2g 0 0 0)
Vinn   srcn   tank   sin(0 0.4 3.2g 0 0 180)
Rinp   srcp   inp    300
Rinn   srcn   inn    300

* divider, both buffers and the feedback divider as loads
xdiv   vdd 0 inp inn d2p d2n ib_cml div2
xc2c1  vdd 0 d2p d2n out_1g6 c2c
xc2c3  vdd 0 inp inn out_3g2 c2c
xtspc  vdd 0 out_1g6 fb tap400 tap800 tspc_div16
Cl1    out_1g6 0 100f
Cl3    out_3g2 0 100f

* the latches start apart; the TSPC dynamic nodes need a DC path
.ic v(d2p)=1.1 v(d2n)=0.9
.options method=trap rshunt=1e9
.csparam vsupply={vdd}

.control
tran 6.25p 16n 0 6.25p
let half = vsupply/2
let high = 0
let period = 0
let first = 0
let last = 0
meas tran first when v(out_1g6)=$&half rise=1 td=8n > /dev/null
meas tran last when v(out_1g6)=$&half rise=9 td=8n > /dev/null
let period = (last - first)/8
let index = 1
while index < 9
  meas tran edge when v(out_1g6)=$&half rise=$&index td=8n > /dev/null
  meas tran drop when v(out_1g6)=$&half fall=1 td=$&edge > /dev/null
  let high = high + drop - edge
  let index = index + 1
end
let duty_pct = 100*high/8/period
let fout_ghz = 1e-9/period
print duty_pct fout_ghz
.endc
.end
