Ulura channel loop gains: differential, dve and common-mode loops
.include hand.spice
.param code=8
.include trim.spice
vdd vdd 0 {vdd}

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xch.xota.xcmfb.sense)={0.4*vdd} v(xch.xota.repp)={0.4*vdd} v(xch.xota.repn)={0.4*vdd}
clp outp 0 1p
cln outn 0 1p

* test currents, one set switched on for each run
iinp 0 xch.gp dc 0 ac 0
iinn 0 xch.gn dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
irep 0 xch.xota.repp dc 0 ac 0
ivg 0 xch.xota.vgp dc 0 ac 0
isense 0 xch.xota.xcmfb.sense dc 0 ac 0
icmfb 0 xch.xota.vcmfb dc 0 ac 0

* each loop is split at a node driven by one block only, and its two halves are measured in two runs.
* the margin is the angle between the loop gain at its last unity crossing and -1, which also holds
* for the common-mode loop, whose plant is unstable on its own because the dve over-cancels in common mode
.control
alter iinp acmag=0.5
alter iinn acmag=-0.5
ac dec 20 1 1e8
let forward = (v(outn)-v(outp))/(v(xch.gp)-v(xch.gn))
alter iinp acmag=0
alter iinn acmag=0
alter ioutp acmag=-0.5
alter ioutn acmag=0.5
ac dec 20 1 1e8
let loop = -ac1.forward*(v(xch.gp)-v(xch.gn))/(v(outn)-v(outp))
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
meas ac f_cross_hz when loop_db=0 fall=last
meas ac main_phase find loop_phase at=f_cross_hz
let pm_deg = 180-abs(main_phase)
print pm_deg

alter ioutp acmag=0
alter ioutn acmag=0
alter irep acmag=1
ac dec 20 1 1e8
let forward = v(xch.xota.vgp)/(v(xch.xota.repp)-v(outn))
alter irep acmag=0
alter ivg acmag=1
ac dec 20 1 1e8
let loop = -ac3.forward*v(xch.xota.repp)/v(xch.xota.vgp)
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
meas ac dve_cross_hz when loop_db=0 fall=last
meas ac dve_phase find loop_phase at=dve_cross_hz
let dve_pm_deg = 180-abs(dve_phase)
print dve_pm_deg

alter ivg acmag=0
alter isense acmag=1
ac dec 20 1 1e8
let forward = v(xch.xota.vcmfb)/v(xch.xota.xcmfb.sense)
alter isense acmag=0
alter icmfb acmag=1
ac dec 20 1 1e8
let loop = -ac5.forward*v(xch.xota.xcmfb.sense)/v(xch.xota.vcmfb)
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
meas ac cmfb_cross_hz when loop_db=0 fall=last
meas ac cmfb_phase find loop_phase at=cmfb_cross_hz
let cmfb_pm_deg = 180-abs(cmfb_phase)
print cmfb_pm_deg
.endc
.end
