Ulura channel baseline after large asymmetric swings with the settle switches open
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* electrodes: four qrs complexes at 120 bpm, 1 vpp differential at the output
* each complex has zero area and zero first moment, so the high-pass tail it leaves is near zero
* and the baseline that remains comes from rectification
.param unit=4.15m
vbeat beat 0 pwl(0 0 87.5m 0 91.25m -1 95m 0 100m 1.5 105m 0 108.75m -1 112.5m 0
+ 587.5m 0 591.25m -1 595m 0 600m 1.5 605m 0 608.75m -1 612.5m 0
+ 1087.5m 0 1091.25m -1 1095m 0 1100m 1.5 1105m 0 1108.75m -1 1112.5m 0
+ 1587.5m 0 1591.25m -1 1595m 0 1600m 1.5 1605m 0 1608.75m -1 1612.5m 0)
esp sp 0 beat 0 {unit/2}
esn sn 0 beat 0 {-unit/2}
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

* steps of up to 100 us; the complexes' corners are breakpoints of their source
.option method=gear
.control
save outp outn
tran 50u 1.65 0 100u uic
let vd = v(outp)-v(outn)
meas tran before avg vd from=60m to=85m
meas tran after avg vd from=1625m to=1650m
meas tran swing_high_v max vd from=85m to=1615m
meas tran swing_low_v min vd from=85m to=1615m
let baseline_shift_mv = 1000*(after-before)
let baseline_error_mv = abs(baseline_shift_mv)
let swing_vpp = swing_high_v-swing_low_v
print baseline_shift_mv baseline_error_mv swing_vpp
.endc
.end
