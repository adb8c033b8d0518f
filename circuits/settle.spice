.subckt ulura_settle vdd vss iset vcm ina outa inb outb settle trip overload y1

* timing current
xmi iset iset vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input diode, near 0.6 V at 0.1 uA
xmt1 vc iset t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of ten sinks about 1.5 nA
xmt2 t1 iset t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length, l=20 fails the ss model check
xmt3 t2 iset t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt4 t3 iset t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt5 t4 iset t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt6 t5 iset t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt7 t6 iset t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt8 t7 iset t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt9 t8 iset t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmt10 t9 iset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length

* timing capacitor and its reset
xct vdd vc sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ tied to vdd so vc starts high at power-up
xmr vc rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vc at vdd while a request is up and overpowers xmf; 0.5 um, because at 0.15 um it leaks 0.6 na at ff_hot against the 1.5 na of the timer

* starved first stage with regeneration
xmp1 y1 vc h1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp, standard vt so the offset a short power-down leaves on vc cannot flip the stage on the next ramp
xmp2 h1 vc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length, l=20 fails the ss model check
xmn1 y1 vc l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp
xmn2 l1 vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmf vc y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls vc down once y1 rises, ends the crowbar and snaps the switches off

* supply level
* the diode stack conducts once vdd exceeds an nmos and an lvt pmos threshold, 0.6 v at ff_hot
* to 1.06 v at ss_cold, and its copy then outruns a sink from the reference
xgp gs gs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack, about 1 na at the threshold
xgn gs gs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xgm gx gs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the stack current
xgs1 gx iset g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sink of a few na, four in series
xgs2 g1 iset g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xgs3 g2 iset g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xgs4 g3 iset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xgip low gx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, gx moves with the supply ramp
xgin low gx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low while the supply is good

* supply rise
* the diode charges the 3 pf peak node only while vdd rises, and ten copies of its current
* outrun the 1.5 na sink above 0.05 v/ms, so the timer waits out a 10 ms ramp. once the rise
* stops the diode current decays as n vt c / t, which adds about 0.7 ms
xpc pk vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ peak node, about 3.3 pf
xpd pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ peak diode
xpm rx pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.21 l=4 nf=10 ad=1.22 as=1.22 pd=14.2 ps=14.2 $ ten copies of the diode current
xps1 rx iset r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.5 na sink, a copy of the timer stack
xps2 r1 iset r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps3 r2 iset r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps4 r3 iset r4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps5 r4 iset r5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps6 r5 iset r6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps7 r6 iset r7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps8 r7 iset r8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps9 r8 iset r9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xps10 r9 iset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xrip rising_b rx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, rx moves slowly
xrin rising_b rx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, rx moves slowly
xrop rising rising_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xron rising rising_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* overload hold
* a trip charges the hold node and a copy of the timer sink discharges it, so the flag outlasts
* each trip by about 1 ms. with the pin tied to the flag the switches then close for that time
* and one timer period after it, so a lasting overload cannot repeat faster than every 2 ms
xhc hold trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges the hold node on a trip, long for low leakage like xmr
xhcap hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pf, 0.8 ms over half the supply at 1.5 na
xhs1 hold iset hs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.5 na sink, a copy of the timer stack
xhs2 hs1 iset hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs3 hs2 iset hs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs4 hs3 iset hs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs5 hs4 iset hs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs6 hs5 iset hs6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs7 hs6 iset hs7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs8 hs7 iset hs8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs9 hs8 iset hs9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhs10 hs9 iset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xhip flag_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, the hold node falls slowly
xhin flag_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, the hold node falls slowly
xhop overload flag_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pin
xhon overload flag_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the pin
xtip trip_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin trip_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* requests
* the switches close while settle is high or the supply is low, and until the first release
* after power-up also while the supply rises. they open one timer period after the last of
* these has gone. a supply step after the first release is left to the overload window, because
* a settle on every supply bump would blank the recording for 2 ms to 3 ms
xdp1 dq1 low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ done = nor of low supply and done_b, set by the first release
xdp2 done done_b dq1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1 done low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xep1 eq1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ done_b = nor of the released gate and done
xep2 done_b done eq1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen1 done_b y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp1 early_b rising vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ early = rising and not done
xqp2 early_b done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn1 early_b rising qa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2 qa done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqip early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqin early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbp1 rb1 low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rb = nor of low supply, early rise and settle
xrbp2 rb2 early rb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbp3 rb settle rb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn1 rb low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn2 rb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn3 rb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* settle switches
* each switch is two pmos in series sharing one well on their middle node, which a clamp holds
* at vcm while the switch is off. the junction at the amplifier input then sees only the input
* common-mode error, whatever the output swing, and a forward-biased junction at the output side
* discharges into the clamp instead of into the input
xsa ina y1 ma ma sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input side, on while y1 is low, its junctions face the clamped middle node
xsc ma y1 outa ma sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output side, takes the output swing, the pair is near 0.3 mohm at ss_cold
xha ma y1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp, holds the middle node and its well at vcm while the switch is off
xsb inb y1 mb mb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsa
xsd mb y1 outb mb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsc
xhb mb y1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xha

.ends
