Ulura channel released at the trough of the 50 hz common-mode tone, read at the next peak
.include hand.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the electrodes sit at the tone's trough until 4 ms, after every corner's power-up release, and
* follow the tone from there, which is a release at the trough. the next peak is at 14 ms
bcm cm 0 v = time < 4m ? -50m : -50m*cos(2*pi*50*(time-4m))
vsp sp cm dc 0
vsn sn cm dc 0
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

.option method=gear
.control
save outp outn overload vdd xch.gp xch.gn xch.vcm xch.xota.xcore.tail
tran 1u 15m 0 10u uic
let headroom = v(vdd)-v(xch.xota.xcore.tail)
let incm = (v(xch.gp)+v(xch.gn))/2
meas tran release_tail_v min headroom from=13m to=15m
meas tran release_input_cm_v max incm from=13m to=15m
meas tran release_vcm_v find v(xch.vcm) at=14m
meas tran release_flag_v max v(overload) from=4m to=15m
print release_tail_v release_input_cm_v release_vcm_v release_flag_v
.endc
.end
