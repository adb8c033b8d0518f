Ulura channel recovery with overload tied to settle: differential step, common-mode step, supply move
.include hand.spice
.param dm=0 cm=0 move=0

* supply: the corner's level, or with move=1 1.6 v falling to 1.3 v from 8 ms to 18 ms
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd+move*(1.6-vdd)} 8m {vdd+move*(1.6-vdd)} 18m {vdd+move*(1.3-vdd)})

* electrodes: dm and cm step at 8 ms; with move=1 the 100 mvpp 50 hz common-mode tone and
* 1 mvpp differential at 1 khz
vstep cs 0 dc 0 pwl(0 0 8m 0 8.002m {cm})
vtone cm cs dc 0 sin(0 {move*50m} 50)
vsp sp cm dc 0 pwl(0 0 8m 0 8.002m {dm/2}) sin(0 {move*0.25m} 1k)
vsn sn cm dc 0 pwl(0 0 8m 0 8.002m {-dm/2})
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

* each figure is the time from the event until the last sample outside its band, so a channel
* that never returns reads the length of the run after the event. the common-mode bands also
* hold at least 80 mv across the input tail
.option method=gear
.control
save outp outn overload xch.vcm vdd xch.xota.xcore.tail
alterparam dm=0.1
reset
tran 1u 20m 0 20u uic
let vd = v(outp)-v(outn)
meas tran dm_base avg vd from=6.5m to=7.9m
let bad = abs(vd-dm_base) gt 0.01
let dm_recovery_ms = 1000*(vecmax(time*bad)-8m)
let dm_recovery_ms = abs(dm_recovery_ms*(dm_recovery_ms gt 0))
print dm_recovery_ms
alterparam dm=0
alterparam cm=0.2
reset
tran 1u 20m 0 20u uic
let headroom = v(vdd)-v(xch.xota.xcore.tail)
let bad = (abs((v(outp)+v(outn))/2-v(xch.vcm)) gt 0.02) + (headroom lt 0.08)
let cm_recovery_ms = 1000*(vecmax(time*(bad gt 0))-8m)
let cm_recovery_ms = abs(cm_recovery_ms*(cm_recovery_ms gt 0))
meas tran cm_tail_v min headroom from=18m to=20m
print cm_recovery_ms cm_tail_v
alterparam cm=0
alterparam move=1
reset
tran 1u 30m 0 20u uic
let headroom = v(vdd)-v(xch.xota.xcore.tail)
let bad = (abs((v(outp)+v(outn))/2-v(xch.vcm)) gt 0.02) + (headroom lt 0.08)
let supply_recovery_ms = 1000*(vecmax(time*(bad gt 0))-18m)
let supply_recovery_ms = abs(supply_recovery_ms*(supply_recovery_ms gt 0))
meas tran supply_tail_v min headroom from=28m to=30m
print supply_recovery_ms supply_tail_v
.endc
.end
