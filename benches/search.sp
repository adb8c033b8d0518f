Ulura channel for the trim search of a bench whose own deck holds no channel
.include hand.spice
vdd vdd 0 {vdd}

* electrodes and load
rsp 0 inp 20k
rsn 0 inn 20k
.include preamble.spice

.control
op
print v(outp) v(outn)
.endc
.end
