Ulura channel overload flag on an in-range signal: 0.72 vpp differential output under the common-mode tone
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* 100 mvpp common mode at 50 hz, peak at 6 ms and trough at 16 ms, and 7.2 mvpp differential at
* 1 khz, which is 0.8 of the typical corner's 0.9 vpp full-gain range at the output and more than
* that fraction of every other corner's. the differential tone starts at 4 ms, after the power-up
* release, so that none of it is left on the capacitors
vcm cm 0 dc 0 sin(0 50m 50 0 0 -18)
vsp sp cm dc 0 sin(0 1.8m 1k 4m)
vsn sn cm dc 0 sin(0 -1.8m 1k 4m)
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

.option method=gear
.control
save outp outn overload vdd
tran 1u 17m 0 10u uic
let vd = v(outp)-v(outn)
meas tran inrange_vd_high max vd from=5m to=17m
meas tran inrange_vd_low min vd from=5m to=17m
meas tran inrange_flag_v max v(overload) from=5m to=17m
let inrange_vpp = inrange_vd_high-inrange_vd_low
let inrange_flag = inrange_flag_v gt 0.5*v(vdd)[0]
print inrange_vpp inrange_flag
.endc
.end
