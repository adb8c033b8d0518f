Ulura model parameters: the channel at midband and the blocks its model is built from
.include hand.spice
vdd vdd 0 {vdd}

* channel at its code, for the transistor midband gain and the input capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 20k
rsn sn inn 20k
.include preamble.spice

.include open_loop.spice

* differential short across the open-loop outputs, open until altered to 1 f
vshort aop shorted dc 0
cshort shorted aon 1e-18

* pseudo-resistor at the output common mode. the floating copy finds the leakage
* equilibrium of its amplifier side, and the held copy, driven from its output side,
* gives the admittance about that point
bcm cmout 0 v=(v(outp)+v(outn))/2
xrfloat floating cmout 0 ulura_pseudo_res
cfloat floating 0 20p
bheld heldat 0 v=v(floating)
vheld heldat heldin dc 0
xrheld heldin driven 0 ulura_pseudo_res
vdriven driven cmout dc 0 ac 1

.control
ac lin 1 1k 1k
let w = 2*pi*frequency
let channel_gain_db = db(v(outp)-v(outn))
let cin_p = imag((v(sp)-v(inp))/20e3/(v(inp)-v(xch.gn)))/w
let cin_n = imag((v(sn)-v(inn))/20e3/(v(inn)-v(xch.gp)))/w
let bridge = -imag(i(vheld))/w
let cmim = (@c.xch.xcfp.c1[capacitance]+@c.xch.xcfn.c1[capacitance])/2
setplot const
let cin = real(ac1.cin_p+ac1.cin_n)/2
let cf = real(ac1.cmim+ac1.bridge)
let channel_gain_db = ac1.channel_gain_db

* pseudo-resistor and amplifier gain at 1 hz, the open-loop pole from a sweep
ac lin 1 1 1
let rf = -1/real(i(vheld))
let a0 = real((v(aop)-v(aon))/(v(ap)-v(an)))
ac dec 20 1 100meg
let open_db = db((v(aop)-v(aon))/(v(ap)-v(an)))
let edge = open_db[0]-3
meas ac f_open_hz when open_db=edge fall=1

* transconductance into the shorted outputs, input capacitance with no miller share
alter cshort capacitance=1
ac lin 1 1 1
let gm = 2*abs(i(vshort)/(v(ap)-v(an)))
ac lin 1 1k 1k
let cp = 2*abs(imag(i(einp)/(v(ap)-v(an))))/(2*pi*frequency)
setplot const
let rf = ac2.rf
let a0 = ac2.a0
let gm = ac4.gm
let cp = real(ac5.cp)
let cl = gm/(2*pi*abs(a0)*ac3.f_open_hz)
print channel_gain_db cin cf cp rf gm cl a0
.endc
.end
