.subckt ulura_bias vdd vss ibp ibn icas iset vcm vtrim vlow

* reference loop
* the pair mixes standard and low vt at equal size, so the resistor carries the threshold step
* rather than a ptat voltage and the current moves less with temperature
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt, sets the threshold step
xmn2 p n1 nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt, same size as xmn1
xmp1 n1 p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6 nf=5 ad=2.9 as=2.9 pd=23 ps=23 $ five units, long to hold the ratio across supply
xmp2 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6 nf=5 ad=2.9 as=2.9 pd=23 ps=23 $ five units, matches xmp1
xrref nr vss vss sky130_fd_pr__res_high_po w=0.35 l=398 $ about 0.24 uA per branch, high_po because ngspice drops the temperature coefficient of xhigh_po

* start-up
xmsp1 s1 vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, tens of nA
xmsp2 s2 vcm s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmsp3 s3 vcm s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmsp4 sx vcm s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmss sx n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the pull-up once running
xmsi p sx n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, reverse biased when running

* output mirrors
xmnp ibp n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 nf=4 ad=4.64 as=4.64 pd=34 ps=34 $ four units of xmn1
xmpn ibn p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=20 ad=11.6 as=11.6 pd=92 ps=92 $ twenty units
xmpc icas p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6 nf=5 ad=2.9 as=2.9 pd=23 ps=23 $ five units
xmps iset p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2 $ two units

* common-mode divider
xrd1 vdd d1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ five segments of about 1 meg, xhigh_po because only their ratio sets vcm, vtrim and vlow
xrd2 d1 vtrim vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ matches xrd1
xrd3 vtrim vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ matches xrd1
xrd4 vcm vlow vss sky130_fd_pr__res_xhigh_po w=0.35 l=128 $ 5 % short, so vcm sits at 0.388 vdd and the input pair keeps 70 dB at ss_cold_rlow when a release at the trough of the common-mode tone lifts the inputs 100 mV
xrd5 vlow vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=128 $ matches xrd4

.ends
