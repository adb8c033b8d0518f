Ulura channel with one electrode loose and the 50 hz common-mode tone on the other, overload tied to settle
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the positive electrode's source is 10 gohm from the start, the negative one carries 100 mvpp
vsn sn 0 dc 0 sin(0 50m 50)
rsp 0 inp 10g
rsn sn inn 20k
.include preamble.spice

* closures are counted from the switch gate after the power-up release, and the
* shortest time between two of them is read edge by edge
.option method=gear
.control
save overload vdd xch.released
tran 1u 60m 0 20u uic
linearize v(xch.released) v(overload) v(vdd)
meas tran power_up when v(xch.released)=0.6 rise=1
let open = (v(xch.released) gt 0.6) * (time gt power_up)
let changes = integ(abs(deriv(open)))
let loose_pulses = floor((changes[length(changes)-1]-open[length(open)-1])/2+0.5)
let shortest = 1
let previous = 0
let k = 1
while k le loose_pulses
  meas tran closure when v(xch.released)=0.6 fall=$&k from=$&power_up
  if previous gt 0 and closure-previous lt shortest
    let shortest = closure-previous
  end
  let previous = closure
  let k = k+1
end
let loose_interval_ms = 1000*shortest
let loose_flag_end = v(overload)[length(time)-1] gt 0.5*v(vdd)[length(time)-1]
print loose_pulses loose_interval_ms loose_flag_end
.endc
.end
