.subckt ulura_settle vdd vss iset vcm ina outa inb outb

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

* timing capacitor
xct vdd vc sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ tied to vdd so vc starts high at power-up

* starved first stage with regeneration
xmp1 y1 vc h1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp, standard vt so the offset a short power-down leaves on vc cannot flip the stage on the next ramp
xmp2 h1 vc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length, l=20 fails the ss model check
xmn1 y1 vc l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp
xmn2 l1 vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmf vc y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls vc down once y1 rises, ends the crowbar and snaps the switches off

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
