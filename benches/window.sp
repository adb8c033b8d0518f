Ulura channel under in-range signals after a release at the trough of the 50 hz common-mode tone
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the electrodes sit at the tone's trough until 4 ms, after every corner's power-up release, and
* follow the tone from there, which is a release at the trough, so the next peak at 14 ms lifts
* the amplifier inputs by the tone's full 100 mv. from 4 ms they also carry 7.2 mvpp differential
* at 1 khz, 0.72 vpp at the output, more than 0.8 of every corner's full-gain range (0.8 vpp at
* tt). it starts after the release, so none of it stays on Cin
bcm cm 0 v = time < 4m ? -50m : -50m*cos(2*pi*50*(time-4m))
vsp sp cm dc 0 sin(0 1.8m 1k 4m)
vsn sn cm dc 0 sin(0 -1.8m 1k 4m)
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

.option method=gear
.control
save outp outn overload vdd xch.gp xch.gn xch.vcm xch.xota.xcore.tail
tran 1u 15m 0 10u uic
let vd = v(outp)-v(outn)
let headroom = v(vdd)-v(xch.xota.xcore.tail)
let incm = (v(xch.gp)+v(xch.gn))/2
meas tran window_vd_high max vd from=5m to=15m
meas tran window_vd_low min vd from=5m to=15m
meas tran window_flag_v max v(overload) from=4m to=15m
meas tran release_tail_v min headroom from=13m to=15m
meas tran release_input_cm_v max incm from=13m to=15m
let window_vpp = window_vd_high-window_vd_low
let window_flag = window_flag_v gt 0.5*v(vdd)[length(time)-1]
print window_vpp window_flag release_tail_v release_input_cm_v
.endc
.end
