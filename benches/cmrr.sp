Ulura channel rejection of the 50 Hz common-mode tone
.include hand.spice
vdd vdd 0 {vdd}

* electrodes, differential and common drive
vcm cm 0 dc 0 ac 0
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

.control
ac lin 1 50 50
let differential = mag(v(outp)-v(outn))
alter vsp ac=0
alter vsn ac=0
alter vcm ac=1
ac lin 1 50 50
let common = mag(v(outp)-v(outn))
let cmrr_db = db(ac1.differential/common)
print cmrr_db
.endc
.end
