.subckt ulura_trim_dac vdd vss repp repn trim3 trim2 trim1 trim0 vbn vcasn

* unit bias
xmnm vup vbn xm vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ with xmnm2, about 0.1 ua into the pmos unit master
xmnm2 xm vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked for length
xmpm vup vup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52.93 l=2 nf=126 ad=15.4 as=15.4 pd=179 ps=179 $ 126 pmos units, so a unit carries near 0.8 na and one step moves the ratio by about 0.3
xmpc vdn vup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.41 l=2 nf=20 ad=2.44 as=2.44 pd=26.8 ps=26.8 $ twenty pmos units into the nmos master
xmnd vdn vdn vss vss sky130_fd_pr__nfet_01v8 w=8.41 l=16 nf=20 ad=2.44 as=2.44 pd=26.8 ps=26.8 $ twenty nmos units, long so they return current with little conductance

* each step is a pair of pmos cells, one on each replica node, whose sources meet on a switched tail.
* in differential mode the tail node is a virtual ground, so each cell adds its output conductance;
* in common mode the tail node follows and the cells add almost nothing, which keeps the common
* mode under-cancelled whatever the code. the cells are low-threshold pmos at the input pair's
* length, so the conductance they add moves with temperature as the input pair's does

* bit 0
xi0p trimn0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi0n trimn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcp0p repp g0 y0 y0 sky130_fd_pr__pfet_01v8_lvt w=0.43 l=2 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ 1 unit, its output conductance is the step
xcp0n repn g0 y0 y0 sky130_fd_pr__pfet_01v8_lvt w=0.43 l=2 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ 1 unit, its output conductance is the step
xtp0 y0 vup t0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ tail of 2 units
xsp0 t0 trimn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch in deep triode
xgn0 g0 trim0 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the cell gate bias while the step is on
xgp0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so the cells cannot leak between the halves
xcn0p repp vdn sn0p vss sky130_fd_pr__nfet_01v8 w=0.43 l=16 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ returns the dc current of the pmos cell
xsn0p sn0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ switch
xcn0n repn vdn sn0n vss sky130_fd_pr__nfet_01v8 w=0.43 l=16 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ returns the dc current of the pmos cell
xsn0n sn0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ switch

* bit 1
xi1p trimn1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi1n trimn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcp1p repp g1 y1 y1 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ 2 unit, its output conductance is the step
xcp1n repn g1 y1 y1 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ 2 unit, its output conductance is the step
xtp1 y1 vup t1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.69 l=2 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ tail of 4 units
xsp1 t1 trimn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.69 l=0.35 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch in deep triode
xgn1 g1 trim1 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the cell gate bias while the step is on
xgp1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so the cells cannot leak between the halves
xcn1p repp vdn sn1p vss sky130_fd_pr__nfet_01v8 w=0.85 l=16 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ returns the dc current of the pmos cell
xsn1p sn1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch
xcn1n repn vdn sn1n vss sky130_fd_pr__nfet_01v8 w=0.85 l=16 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ returns the dc current of the pmos cell
xsn1n sn1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch

* bit 2
xi2p trimn2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi2n trimn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcp2p repp g2 y2 y2 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=2 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit, its output conductance is the step
xcp2n repn g2 y2 y2 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=2 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit, its output conductance is the step
xtp2 y2 vup t2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=2 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ tail of 8 units
xsp2 t2 trimn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=0.35 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch in deep triode
xgn2 g2 trim2 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the cell gate bias while the step is on
xgp2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so the cells cannot leak between the halves
xcn2p repp vdn sn2p vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsn2p sn2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch
xcn2n repn vdn sn2n vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsn2n sn2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch

* bit 3
xi3p trimn3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi3n trimn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcp3p repp g3 y3 y3 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=2 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit, its output conductance is the step
xcp3n repn g3 y3 y3 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=2 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit, its output conductance is the step
xtp3 y3 vup t3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=2 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ tail of 16 units
xsp3 t3 trimn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=0.35 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ switch in deep triode
xgn3 g3 trim3 vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the cell gate bias while the step is on
xgp3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so the cells cannot leak between the halves
xcn3p repp vdn sn3p vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsn3p sn3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch
xcn3n repn vdn sn3n vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsn3n sn3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch

.ends
