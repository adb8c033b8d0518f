Ulura channel input-referred noise
.include hand.spice
vdd vdd 0 {vdd}

* noiseless electrodes, one differential source
vs sp sn dc 0 ac 1
vsc sn 0 0
rsp sp inp 20k noisy=0
rsn sn inn 20k noisy=0
.include preamble.spice

.control
* density past the band edge, integrated over exactly 1 Hz to 5 kHz by run.tcl
noise v(outp,outn) vs dec 20 1 10k
setplot noise1
wrdata noise_density.dat inoise_spectrum

* device totals on a grid whose last point is 5 kHz, for the contribution listing
noise v(outp,outn) vs dec 20 0.997631 5k 1
setplot noise4
print all
.endc
.end
