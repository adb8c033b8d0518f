Ulura channel start-up after a fast and a 1 ms supply ramp
.include hand.spice
* a 1 us ramp, 1 ms off, then a 1 ms ramp. each window opens at least 0.5 ms after the settle
* switches of its ramp at every corner
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 5.4m {vdd} 5.41m 0 6.4m 0 7.4m {vdd})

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
bpaces paces 0 v = (time > 4.88m && time < 5.4m || time > 11.88m) ? sin(3.1415926536e6*time) : 0
bpacec pacec 0 v = (time > 4.88m && time < 5.4m || time > 11.88m) ? cos(3.1415926536e6*time) : 0
cpaces paces 0 1
cpacec pacec 0 1
.option method=gear
.control
save outp outn xch.vcm xch.released xch.gp xch.gn xch.xota.repp xch.xota.repn @r.xch.xbias.xrref.rbody[i] @m.xch.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 12.4m 0 2u uic
let last = length(time)-1
let early = time[0,last-1]
let late = time[1,last]
let inside = (early ge 4.9m and late le 5.4m) or (early ge 11.9m)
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
let split = (v(xch.gp)+v(xch.gn))/2-(v(outp)+v(outn))/2
foreach start 4.9m 11.9m
  let stop = $start+0.5m
  meas tran iref_at find iref at=$&stop
  meas tran imirror_at find imirror at=$&stop
  meas tran cm_high max vocm from=$start to=$&stop
  meas tran cm_low min vocm from=$start to=$&stop
  meas tran dm_high max vod from=$start to=$&stop
  meas tran dm_low min vod from=$start to=$&stop
  meas tran repp_high max repp from=$start to=$&stop
  meas tran repp_low min repp from=$start to=$&stop
  meas tran repn_high max repn from=$start to=$&stop
  meas tran repn_low min repn from=$start to=$&stop
  let iref_error_pct = 100*abs(iref_at/imirror_at-1)
  let vocm_error_mv = 1000*max(abs(cm_high),abs(cm_low))
  let vod_mv = 1000*max(abs(dm_high),abs(dm_low))
  let replica_error_mv = 1000*max(max(abs(repp_high),abs(repp_low)),max(abs(repn_high),abs(repn_low)))
  print iref_error_pct vocm_error_mv vod_mv replica_error_mv
end

* the amplifier inputs against the outputs in common mode 1 ms after each release
foreach ramp 1 2
  meas tran release when v(xch.released)=0.6 rise=$ramp
  let later = release+1m
  meas tran split_at find split at=$&later
  let input_split_mv = 1000*abs(split_at)
  print input_split_mv
end
.endc
.end
