Ulura channel supply power after power-up
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

* trapezoidal integration misreads the supply current after a ramp, so gear is used
.option method=gear
.control
tran 2u 5.5m uic
meas tran supply_a avg i(vdd) from=5m to=5.5m
meas tran supply_v find v(vdd) at=5.5m
let power_uw = -supply_a*supply_v*1e6
print power_uw
.endc
.end
