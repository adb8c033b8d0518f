.subckt ulura_settle vdd vss iset ina outa inb outb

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
xmp1 y1 vc h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp
xmp2 h1 vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmn1 y1 vc l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow ramp
xmn2 l1 vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmf vc y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls vc down once y1 rises, ends the crowbar and snaps the switches off

* settle switches
* pmos with the well on the output side: the junctions at the amplifier input then sit at
* zero bias and leak nothing into a node that only the pseudo-resistor holds
xsa ina y1 outa outa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while y1 is low, near 10 mohm at ss_cold
xsb inb y1 outb outb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsa

.ends
