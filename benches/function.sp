Ulura channel from power-up: an ecg-band tone under the 50 hz common-mode tone
.include hand.spice
.param tone=0.5m
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* electrodes: 2 mvpp differential at 20 hz, 100 mvpp common at 50 hz. the tone starts from zero
* at 10 ms, after the settle switches open, because a tone already running when they open
* leaves a high-pass transient as large as itself inside the window
vcm cm 0 dc 0 sin(0 50m 50)
vsp sp cm dc 0 ac 0.5 sin(0 {tone} 20 10m)
vsn sn cm dc 0 ac -0.5 sin(0 {-tone} 20 10m)
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

* the same power-up runs twice, with and without the tone, so that the start-up drift and the
* common-mode tone drop out of the difference. single-bin fourier terms over five 20 hz periods,
* read on a 20 us grid. steps are up to 100 us, 200 a period of the 50 hz tone, except in the
* first 10 ms, where the channel powers up and its settle switches open: a sine and a cosine on
* two isolated unit capacitors hold gear's truncation-error step near 20 us there, as before
bpaces paces 0 v = (time < 10m) ? sin(3.2e4*time) : 0
bpacec pacec 0 v = (time < 10m) ? cos(3.2e4*time) : 0
cpaces paces 0 1
cpacec pacec 0 1
.option method=gear
.control
ac lin 1 1k 1k
let ac_db = db(v(outp)-v(outn))
ac lin 1 20 20
let ac_db = db(v(outp)-v(outn))
save sp sn outp outn overload vdd xch.gp xch.gn xch.vcm
tran 20u 270m 0 100u uic
meas tran function_flag_v max v(overload) from=10m to=270m
let function_flag = function_flag_v gt 0.5*v(vdd)[length(time)-1]
print function_flag
linearize v(sp) v(sn) v(outp) v(outn) v(xch.gp) v(xch.gn)
set toneplot = $curplot
let outcm = (v(outp)+v(outn))/2
let incm = (v(xch.gp)+v(xch.gn))/2
meas tran output_cm_v avg outcm from=20m to=270m
meas tran input_cm_v avg incm from=20m to=270m
meas tran output_cm_settle_v find outcm at=5m
meas tran input_cm_settle_v find incm at=5m
alterparam tone=0
reset
tran 20u 270m 0 100u uic
linearize v(outp) v(outn)
set quietplot = $curplot
let input = {$toneplot}.v(sp)-{$toneplot}.v(sn)
let output = ({$toneplot}.v(outp)-{$toneplot}.v(outn))-(v(outp)-v(outn))
let is = input*sin(2*pi*20*time)
let ic = input*cos(2*pi*20*time)
let os = output*sin(2*pi*20*time)
let oc = output*cos(2*pi*20*time)
meas tran in_sin integ is from=20m to=270m
meas tran in_cos integ ic from=20m to=270m
meas tran out_sin integ os from=20m to=270m
meas tran out_cos integ oc from=20m to=270m
let gain_db = 20*log10(sqrt(out_sin^2+out_cos^2)/sqrt(in_sin^2+in_cos^2))
print gain_db
let ac_gain_db = ac1.ac_db
let tone_ac_gain_db = ac2.ac_db
let gain_error_db = abs(ac_gain_db-gain_db)
print tone_ac_gain_db ac_gain_db gain_error_db
.endc
.end
