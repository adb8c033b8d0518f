Ulura channel after a 100 ms supply ramp, a record longer than the sign-off
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 100m {vdd})

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

.option method=gear
.control
save outp outn vdd xch.released xch.gp xch.gn xch.vcm
tran 1u 110m 0 20u uic
meas tran release when v(xch.released)=0.6 rise=1
meas tran supply_at_release_v find v(vdd) at=release
let split = (v(xch.gp)+v(xch.gn))/2-(v(outp)+v(outn))/2
let later = release+1m
meas tran split_at find split at=$&later
let input_split_mv = 1000*abs(split_at)
let vocm = (v(outp)+v(outn))/2-v(xch.vcm)
meas tran vocm_at find vocm at=110m
let vocm_error_mv = 1000*abs(vocm_at)
let release_ms = 1000*release
print release_ms supply_at_release_v input_split_mv vocm_error_mv
.endc
.end
