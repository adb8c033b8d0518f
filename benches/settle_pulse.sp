Ulura channel after a 1 ms settle pulse during a 10 hz tone
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* 1 mvpp differential at 10 hz from 4 ms, after the power-up release, so that neither run keeps
* a part of the tone on its capacitors. the settle request ends as the tone falls through zero
* at 54 ms
vsp sp 0 dc 0 sin(0 0.25m 10 4m)
vsn sn 0 dc 0 sin(0 -0.25m 10 4m)
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice
.param request_from=53m request_to=54m

* the same power-up with and without the pulse. from 5 ms after the pin falls the pulsed output
* is fitted to the undisturbed one as gain times it plus a baseline that drifts, because at ff_hot
* the high-pass corner takes 9 % of the baseline away within the 20 ms window
.option method=gear
.control
save outp outn overload xch.released
tran 1u 79m 0 50u uic
linearize v(outp) v(outn)
set reference = $curplot
alterparam request=1
reset
tran 1u 79m 0 50u uic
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
