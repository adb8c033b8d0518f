Ulura channel after a 1 ms settle pulse during a 10 hz tone
.include hand.spice
.param code=8
.include trim.spice
.param pulse=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* 1 mvpp differential at 10 hz from 4 ms, after the power-up release, so that neither run keeps
* a part of the tone on its capacitors. the pin falls as the tone falls through zero at 54 ms.
* the pulse adds to the tied flag, as an soc's own request would be or-ed with it
vsp sp 0 dc 0 sin(0 0.25m 10 4m)
vsn sn 0 dc 0 sin(0 -0.25m 10 4m)
rsp sp inp 20k
rsn sn inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 settle overload ulura_channel
vtie settle overload dc 0 pwl(0 0 53m 0 53.002m {pulse*vdd} 54m {pulse*vdd} 54.002m 0)
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

* the same power-up with and without the pulse. from 5 ms after the pin falls the pulsed output
* is fitted to the undisturbed one as gain times it plus a baseline that drifts, because at ff_hot
* the high-pass corner takes 9 % of the baseline away within the 20 ms window
.option method=gear
.control
save outp outn overload xch.released
tran 1u 79m 0 20u uic
linearize v(outp) v(outn)
set reference = $curplot
alterparam pulse=1
reset
tran 1u 79m 0 20u uic
linearize v(outp) v(outn) v(overload) v(xch.released)
let shut = integ((v(xch.released) lt 0.6)*(time ge 53m)*(time le 62m))
let pulse_closed_ms = 1000*shut[length(shut)-1]
let x = {$reference}.v(outp)-{$reference}.v(outn)
let y = v(outp)-v(outn)
let inside = (time ge 59m) * (time le 79m)
let share = mean(inside)
let mx = mean(inside*x)/share
let my = mean(inside*y)/share
let mt = mean(inside*time)/share
let cxy = mean(inside*(x-mx)*(y-my))/share
let cxx = mean(inside*(x-mx)*(x-mx))/share
let cxt = mean(inside*(x-mx)*(time-mt))/share
let ctt = mean(inside*(time-mt)*(time-mt))/share
let cty = mean(inside*(time-mt)*(y-my))/share
let gain = (cxy*ctt-cty*cxt)/(cxx*ctt-cxt*cxt)
let drift = (cty-gain*cxt)/ctt
let baseline = my-gain*mx-drift*(mt-59m)
let pulse_gain_error_db = abs(20*log10(gain))
let pulse_baseline_mv = 1000*abs(baseline)
meas tran pulse_flag_v max v(overload) from=4m to=79m
print pulse_closed_ms pulse_gain_error_db pulse_baseline_mv pulse_flag_v
.endc
.end
