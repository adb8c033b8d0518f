Ulura channel closed-loop gain and band edges
.include hand.spice
.param code=8
.include trim.spice
vdd vdd 0 {vdd}

* electrodes and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

.control
ac dec 40 1e-4 1e7
let gain = db(v(outp)-v(outn))
wrdata channel_gain.dat gain
meas ac gain_db find gain at=1e3
let edge = gain_db - 3
meas ac f_hp_hz when gain=edge rise=1
meas ac f_lp_hz when gain=edge fall=last
.endc
.end
