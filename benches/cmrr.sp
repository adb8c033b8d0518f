Ulura channel rejection of the 50 Hz common-mode tone
.include hand.spice
.param code=8
.include trim.spice
vdd vdd 0 {vdd}

* electrodes, differential and common drive
vcm cm 0 dc 0 ac 0
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

.control
ac lin 1 50 50
let differential = mag(v(outp)-v(outn))
alter vsp ac=0
alter vsn ac=0
alter vcm ac=1
ac lin 1 50 50
let common = mag(v(outp)-v(outn))
let cmrr_db = db(ac1.differential/common)
print cmrr_db
.endc
.end
