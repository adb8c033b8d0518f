Ulura channel from power-up: an ecg-band tone under the 50 hz common-mode tone
.include hand.spice
.param code=8
.include trim.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* electrodes: 2 mvpp differential at 20 hz, 100 mvpp common at 50 hz
vcm cm 0 dc 0 sin(0 50m 50)
vsp sp cm dc 0 sin(0 0.5m 20)
vsn sn cm dc 0 sin(0 -0.5m 20)
rsp sp inp 20k
rsn sn inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

.option method=gear
.control
save sp sn outp outn xch.gp xch.gn xch.vcm
tran 20u 270m uic
let outcm = (v(outp)+v(outn))/2
let incm = (v(xch.gp)+v(xch.gn))/2
* single-bin fourier terms of input and output over five 20 hz periods
let is = (v(sp)-v(sn))*sin(2*pi*20*time)
let ic = (v(sp)-v(sn))*cos(2*pi*20*time)
let os = (v(outp)-v(outn))*sin(2*pi*20*time)
let oc = (v(outp)-v(outn))*cos(2*pi*20*time)
meas tran in_sin integ is from=20m to=270m
meas tran in_cos integ ic from=20m to=270m
meas tran out_sin integ os from=20m to=270m
meas tran out_cos integ oc from=20m to=270m
let gain_db = 20*log10(sqrt(out_sin^2+out_cos^2)/sqrt(in_sin^2+in_cos^2))
meas tran output_cm_v avg outcm from=20m to=270m
meas tran input_cm_v avg incm from=20m to=270m
meas tran output_cm_settle_v find outcm at=2m
meas tran input_cm_settle_v find incm at=2m
print gain_db
.endc
.end
