Ulura channel start-up after a fast and a slow supply ramp
.include hand.spice
* a 1 us ramp, 3 ms on, 1 ms off, then a 1 ms ramp. each window opens 0.5 ms after the
* settle switches of its ramp
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 3m {vdd} 3.01m 0 4m 0 5m {vdd})

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

* in the intended state the resistor branch carries the same current as the diode branch, so a
* start-up injector that stays on shows up as their difference. the outputs are read as their
* extremes over a window after each ramp, with steps short enough to keep an oscillation:
* at most 0.2 us inside each window, near a twentieth of the fastest loop's period, so that
* gear does not damp an oscillation away there, and up to 2 us elsewhere. ngspice has one
* longest step for a whole run, so a sine and a cosine at 0.5 mhz on two isolated unit
* capacitors, on from 20 us before each window, hold gear's truncation-error step near
* 0.15 us inside the windows, and the control section voids a run with a longer one there
bpaces paces 0 v = ((time > 2.38m && time < 2.9m) || time > 6.98m) ? sin(3.1415926536e6*time) : 0
bpacec pacec 0 v = ((time > 2.38m && time < 2.9m) || time > 6.98m) ? cos(3.1415926536e6*time) : 0
cpaces paces 0 1
cpacec pacec 0 1
.option method=gear
.control
save outp outn xch.vcm xch.xota.repp xch.xota.repn @r.xch.xbias.xrref.rbody[i] @m.xch.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 7.5m 0 2u uic
let last = length(time)-1
let early = time[0,last-1]
let late = time[1,last]
let inside = ((early ge 2.4m) and (late le 2.9m)) or (early ge 7m)
let window_step_us = 1e6*vecmax((late-early)*inside)
if window_step_us gt 0.2
  echo error: a step of $&window_step_us us inside a read window
end
let iref = abs(@r.xch.xbias.xrref.rbody[i])
let imirror = abs(@m.xch.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
let vocm = (v(outp)+v(outn))/2-v(xch.vcm)
let vod = v(outp)-v(outn)
let repp = v(xch.xota.repp)-v(outn)
let repn = v(xch.xota.repn)-v(outp)
meas tran iref_fast find iref at=2.9m
meas tran imirror_fast find imirror at=2.9m
meas tran cm_high_fast max vocm from=2.4m to=2.9m
meas tran cm_low_fast min vocm from=2.4m to=2.9m
meas tran dm_high_fast max vod from=2.4m to=2.9m
meas tran dm_low_fast min vod from=2.4m to=2.9m
meas tran repp_high_fast max repp from=2.4m to=2.9m
meas tran repp_low_fast min repp from=2.4m to=2.9m
meas tran repn_high_fast max repn from=2.4m to=2.9m
meas tran repn_low_fast min repn from=2.4m to=2.9m
let iref_error_pct = 100*abs(iref_fast/imirror_fast-1)
let vocm_error_mv = 1000*max(abs(cm_high_fast),abs(cm_low_fast))
let vod_mv = 1000*max(abs(dm_high_fast),abs(dm_low_fast))
let replica_error_mv = 1000*max(max(abs(repp_high_fast),abs(repp_low_fast)),max(abs(repn_high_fast),abs(repn_low_fast)))
print iref_error_pct vocm_error_mv vod_mv replica_error_mv
meas tran iref_slow find iref at=7.5m
meas tran imirror_slow find imirror at=7.5m
meas tran cm_high_slow max vocm from=7m to=7.5m
meas tran cm_low_slow min vocm from=7m to=7.5m
meas tran dm_high_slow max vod from=7m to=7.5m
meas tran dm_low_slow min vod from=7m to=7.5m
meas tran repp_high_slow max repp from=7m to=7.5m
meas tran repp_low_slow min repp from=7m to=7.5m
meas tran repn_high_slow max repn from=7m to=7.5m
meas tran repn_low_slow min repn from=7m to=7.5m
let iref_error_pct = 100*abs(iref_slow/imirror_slow-1)
let vocm_error_mv = 1000*max(abs(cm_high_slow),abs(cm_low_slow))
let vod_mv = 1000*max(abs(dm_high_slow),abs(dm_low_slow))
let replica_error_mv = 1000*max(max(abs(repp_high_slow),abs(repp_low_slow)),max(abs(repn_high_slow),abs(repn_low_slow)))
print iref_error_pct vocm_error_mv vod_mv replica_error_mv
.endc
.end
