* =============================================================================
* vco.spice                LC oscillator level above the leaf cells
* =============================================================================

.subckt vco vdd vss vctrl outp outn b4 b3 b2 b1 b0 a4 a3 a2 a1 a0 ib_tail ib_cmp clk cmp

* tank
xcoil   outp outn vdd vss                          coil
xcore   vdd vss outp outn tail vctrl               vco_core
xbank   outp outn b4 b3 b2 b1 b0 vss               band_bank

* tail current and amplitude comparator
xtail   vdd vss ib_tail a4 a3 a2 a1 a0 tail        tail_dac
xamp    vdd vss outp outn ib_cmp clk cmp           amp_det

.ends vco
