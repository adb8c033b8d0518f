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
noise v(outp,outn) vs dec 20 1 5k 1
setplot noise1
wrdata noise_density.dat inoise_spectrum
setplot noise2
let noise_uvrms = inoise_total*1e6
print noise_uvrms
print all
.endc
.end
