Ulura channel closed-loop gain and band edges
.include hand.spice
vdd vdd 0 {vdd}

* electrodes and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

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
