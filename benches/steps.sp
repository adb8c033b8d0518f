Ulura channel from power-up: quiet outputs, then a common-mode and a differential step at the electrodes
.include hand.spice
.param code=8
.include trim.spice
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* electrodes: 50 mv common-mode step at 2.6 ms, 0.5 mv differential step at 3.0 ms, 2 us edges
vcm cm 0 dc 0 pwl(0 0 2.6m 0 2.602m 50m)
vsp sp cm dc 0 pwl(0 0 3m 0 3.002m 0.25m)
vsn sn cm dc 0 pwl(0 0 3m 0 3.002m -0.25m)
rsp sp inp 20k
rsn sn inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

* steps of at most 0.2 us, a twentieth of the fastest loop's period, so gear does not damp
* an oscillation away; the settle switches open near 1.5 ms
.option method=gear
.control
save outp outn
tran 0.2u 3.2m 0 0.2u uic
let outcm = (v(outp)+v(outn))/2
let outdm = v(outp)-v(outn)
meas tran cm_quiet_max max outcm from=2.2m to=2.6m
meas tran cm_quiet_min min outcm from=2.2m to=2.6m
meas tran dm_quiet_max max outdm from=2.2m to=2.6m
meas tran dm_quiet_min min outdm from=2.2m to=2.6m
meas tran cm_ring_max max outcm from=2.62m to=2.72m
meas tran cm_ring_min min outcm from=2.62m to=2.72m
meas tran dm_before avg outdm from=2.9m to=3m
meas tran dm_peak max outdm from=3m to=3.02m
meas tran dm_ring_max max outdm from=3.02m to=3.12m
meas tran dm_ring_min min outdm from=3.02m to=3.12m
meas tran dm_final avg outdm from=3.15m to=3.2m
let cm_quiet_pp_mv = 1000*(cm_quiet_max-cm_quiet_min)
let dm_quiet_pp_mv = 1000*(dm_quiet_max-dm_quiet_min)
let cm_ring_pp_mv = 1000*(cm_ring_max-cm_ring_min)
let dm_ring_pp_mv = 1000*(dm_ring_max-dm_ring_min)
let dm_step_mv = 1000*(dm_final-dm_before)
let dm_overshoot_pct = 100*(dm_peak-dm_final)/(dm_final-dm_before)
print cm_quiet_pp_mv dm_quiet_pp_mv cm_ring_pp_mv dm_ring_pp_mv dm_step_mv dm_overshoot_pct
.endc
.end
