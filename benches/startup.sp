Ulura channel start-up after a fast and a slow supply ramp
.include hand.spice
.param code=8
.include trim.spice
* a 1 us ramp, 4 ms on, 2 ms off, then a 1 ms ramp
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 4m {vdd} 4.01m 0 6m 0 7m {vdd})

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

* in the intended state the resistor branch carries the same current as the diode branch,
* a start-up injector that stays on shows up as the difference
.option method=gear
.control
save outp outn xch.vcm @b.xch.xbias.xrref.brbody[i] @m.xch.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 5u 11m uic
let iref = abs(@b.xch.xbias.xrref.brbody[i])
let imirror = abs(@m.xch.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
let vocm = (v(outp)+v(outn))/2-v(xch.vcm)
meas tran iref_fast find iref at=3.9m
meas tran imirror_fast find imirror at=3.9m
meas tran vocm_fast find vocm at=3.9m
meas tran iref_slow find iref at=10.9m
meas tran imirror_slow find imirror at=10.9m
meas tran vocm_slow find vocm at=10.9m
let iref_error_pct = 100*abs(iref_fast/imirror_fast-1)
let vocm_error_mv = 1000*abs(vocm_fast)
print iref_error_pct vocm_error_mv
let iref_error_pct = 100*abs(iref_slow/imirror_slow-1)
let vocm_error_mv = 1000*abs(vocm_slow)
print iref_error_pct vocm_error_mv
.endc
.end
