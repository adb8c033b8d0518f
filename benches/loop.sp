Ulura channel loop gains by double injection: differential, dve and common-mode loops, and the differential loop in the settle state
.include hand.spice
vdd vdd 0 {vdd}

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

* settle state: the switch gate is held through 1 kohm (a conductance of zero until then) at
* gate levels from on to off, which spans the band each corner's timer passes on its rise
ghold xch.released hold xch.released hold 0
vhold hold 0 dc 0

* the bench driver puts a series source vbreak and a shunt source ibreak at each break, and
* computes the loop gains from the two runs of each. the differential loop is driven
* in antiphase at both amplifier inputs and read as half-circuit quantities
.control

alter v.xch.vbreak_inp acmag=1
alter v.xch.vbreak_inn acmag=-1
ac dec 20 1 1e8
let vd = 0.5*(v(xch.gp)-v(xch.gn))
let id = 0.5*(v.xch.vbreak_inp#branch-v.xch.vbreak_inn#branch)
wrdata loop_differential_voltage.dat vd id
alter v.xch.vbreak_inp acmag=0
alter v.xch.vbreak_inn acmag=0
alter i.xch.ibreak_inp acmag=1
alter i.xch.ibreak_inn acmag=-1
ac dec 20 1 1e8
let vd = 0.5*(v(xch.gp)-v(xch.gn))
let id = 0.5*(v.xch.vbreak_inp#branch-v.xch.vbreak_inn#branch)
wrdata loop_differential_current.dat vd id
alter i.xch.ibreak_inp acmag=0
alter i.xch.ibreak_inn acmag=0

foreach side p n
  alter v.xch.xota.vbreak_vg$side acmag=1
  ac dec 20 1 1e8
  wrdata loop_dve_{$side}_voltage.dat v(xch.xota.vg$side) i(v.xch.xota.vbreak_vg$side)
  alter v.xch.xota.vbreak_vg$side acmag=0
  alter i.xch.xota.ibreak_vg$side acmag=1
  ac dec 20 1 1e8
  wrdata loop_dve_{$side}_current.dat v(xch.xota.vg$side) i(v.xch.xota.vbreak_vg$side)
  alter i.xch.xota.ibreak_vg$side acmag=0
end

alter v.xch.xota.vbreak_cmfb acmag=1
ac dec 20 1 1e8
wrdata loop_cmfb_voltage.dat v(xch.xota.vcmfb) i(v.xch.xota.vbreak_cmfb)
alter v.xch.xota.vbreak_cmfb acmag=0
alter i.xch.xota.ibreak_cmfb acmag=1
ac dec 20 1 1e8
wrdata loop_cmfb_current.dat v(xch.xota.vcmfb) i(v.xch.xota.vbreak_cmfb)
alter i.xch.xota.ibreak_cmfb acmag=0

* the differential loop again, with the settle switch gate held at each level
alter ghold gain=1m
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 1.2
  alter vhold dc=$level
  alter v.xch.vbreak_inp acmag=1
  alter v.xch.vbreak_inn acmag=-1
  ac dec 20 1 1e8
  let vd = 0.5*(v(xch.gp)-v(xch.gn))
  let id = 0.5*(v.xch.vbreak_inp#branch-v.xch.vbreak_inn#branch)
  wrdata loop_settle_{$level}_voltage.dat vd id
  alter v.xch.vbreak_inp acmag=0
  alter v.xch.vbreak_inn acmag=0
  alter i.xch.ibreak_inp acmag=1
  alter i.xch.ibreak_inn acmag=-1
  ac dec 20 1 1e8
  let vd = 0.5*(v(xch.gp)-v(xch.gn))
  let id = 0.5*(v.xch.vbreak_inp#branch-v.xch.vbreak_inn#branch)
  wrdata loop_settle_{$level}_current.dat vd id
  alter i.xch.ibreak_inp acmag=0
  alter i.xch.ibreak_inn acmag=0
end
.endc
.end
