Ulura amplifier open-loop dc gain in the channel
.include hand.spice
vdd vdd 0 {vdd}

* electrodes and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

* the amplifier's own pins are probed, so the feedback network drops out of the ratio
.control
let vocm_error_mv = 1000*abs((op1.v(outp)+op1.v(outn))/2-op1.v(xch.vcm))
print vocm_error_mv
ac lin 1 1e-3 1e-3
let gain = (v(outn)-v(outp))/(v(xch.gp)-v(xch.gn))
let gain_real = real(gain)
let gain_imag = imag(gain)
print gain_real gain_imag
.endc
.end
