Ulura channel from power-up: quiet outputs, then common-mode, supply and differential steps
.include hand.spice
* 50 mv supply step at 5.2 ms
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 5.2m {vdd} 5.202m {vdd+0.05})

* electrodes 10 % apart, so the common-mode steps reach the differential mode too: 50 mv
* common-mode step at 5 ms, 0.5 mv differential step at 5.4 ms, 2 us edges
vcm cm 0 dc 0 pwl(0 0 5m 0 5.002m 50m)
vsp sp cm dc 0 pwl(0 0 5.4m 0 5.402m 0.25m)
vsn sn cm dc 0 pwl(0 0 5.4m 0 5.402m -0.25m)
rsp sp inp 20k
rsn sn inn 22k
.include preamble.spice

* steps of at most 0.2 us from the quiet window on, near a twentieth of the fastest loop's
* period, so gear does not damp an oscillation away (trapezoidal integration at 0.1 us gave the
* same figures), and up to 2 us before it. the settle switches open by 3.7 ms, and each step
* is read from 100 us to 200 us after it, when a loop with its margin has long settled.
* ngspice has one longest step for a whole run, so a sine and a cosine at 0.5 mhz on two
* isolated unit capacitors, on from 20 us before the quiet window, hold gear's truncation-error
* step near 0.15 us there, and the control section voids a run with a longer one
bpaces paces 0 v = (time > 4.58m) ? sin(3.1415926536e6*time) : 0
bpacec pacec 0 v = (time > 4.58m) ? cos(3.1415926536e6*time) : 0
cpaces paces 0 1
cpacec pacec 0 1
.option method=gear
.control
save outp outn
tran 0.2u 5.7m 0 2u uic
let last = length(time)-1
let early = time[0,last-1]
let late = time[1,last]
let window_step_us = 1e6*vecmax((late-early)*(early ge 4.6m))
if window_step_us gt 0.2
  echo error: a step of $&window_step_us us inside a read window
end
let outcm = (v(outp)+v(outn))/2
let outdm = v(outp)-v(outn)
wrdata steps.dat outcm outdm
meas tran cm_quiet_max max outcm from=4.6m to=5m
meas tran cm_quiet_min min outcm from=4.6m to=5m
meas tran dm_quiet_max max outdm from=4.6m to=5m
meas tran dm_quiet_min min outdm from=4.6m to=5m
meas tran cm_ring_max max outcm from=5.1m to=5.2m
meas tran cm_ring_min min outcm from=5.1m to=5.2m
meas tran supply_ring_max max outcm from=5.3m to=5.4m
meas tran supply_ring_min min outcm from=5.3m to=5.4m
meas tran dm_before avg outdm from=5.35m to=5.4m
meas tran dm_peak max outdm from=5.4m to=5.5m
meas tran dm_ring_max max outdm from=5.5m to=5.6m
meas tran dm_ring_min min outdm from=5.5m to=5.6m
meas tran dm_final avg outdm from=5.6m to=5.7m
let cm_quiet_pp_mv = 1000*(cm_quiet_max-cm_quiet_min)
let dm_quiet_pp_mv = 1000*(dm_quiet_max-dm_quiet_min)
let cm_ring_pp_mv = 1000*(cm_ring_max-cm_ring_min)
let supply_ring_pp_mv = 1000*(supply_ring_max-supply_ring_min)
let dm_ring_pp_mv = 1000*(dm_ring_max-dm_ring_min)
let dm_step_mv = 1000*(dm_final-dm_before)
let dm_overshoot_pct = 100*(dm_peak-dm_final)/(dm_final-dm_before)
print cm_quiet_pp_mv dm_quiet_pp_mv cm_ring_pp_mv supply_ring_pp_mv dm_ring_pp_mv dm_step_mv dm_overshoot_pct
.endc
.end
