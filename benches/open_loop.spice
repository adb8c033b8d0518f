* open-loop copy with its own bias
xamp vdd 0 ap an aop aon bvcm bvtrim trim3 trim2 trim1 trim0 bvbp bvbn bvcasn ulura_ota
xbamp vdd 0 bvbp bvbn bvcasn biset bvcm bvtrim bvlow ulura_bias
.nodeset v(aop)={0.4*vdd} v(aon)={0.4*vdd} v(xamp.xcmfb.sense)={0.4*vdd} v(xamp.repp)={0.4*vdd} v(xamp.repn)={0.4*vdd}
rbiset biset 0 1meg
caop aop 0 1p
caon aon 0 1p

* differential output servo
* the drive saturates at 20 mv, so a target beyond the swing leaves the output short of it
* instead of failing the operating point, and the sweep ends there. the 1e15 s filter opens
* the servo at 1 mhz
vtarget setpoint 0 dc 0
bservo servo 0 v=0.02*tanh(1000*(v(setpoint)-v(aop)+v(aon))/0.02)
rservo servo held 1g
cservo held 0 1meg

* input drive around the bias block's vcm
ecm cmref 0 bvcm 0 1
voffset cmin cmref dc 0
vexcite drive held dc 0 ac 1
einp ap cmin drive 0 0.5
einn an cmin drive 0 -0.5
