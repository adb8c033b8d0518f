.subckt ulura_trim_dac vdd vss repp repn outp outn trim3 trim2 trim1 trim0 vbn vtrim

* unit bias
xmnm1 vup vbn xm1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ four in series, about 50 na into the pmos unit master
xmnm2 xm1 vbn xm2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ stacked for length
xmnm3 xm2 vbn xm3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ stacked for length
xmnm4 xm3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ stacked for length
xmpm vup vup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.81 l=4 nf=90 ad=11 as=11 pd=128 ps=128 $ 90 pmos units, so a unit carries near 0.55 na and one step moves the ratio by about 0.3
xmpc vdn vup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.41 l=4 nf=20 ad=2.44 as=2.44 pd=26.8 ps=26.8 $ twenty pmos units into the nmos master
xmnd vdn vdn vss vss sky130_fd_pr__nfet_01v8 w=8.41 l=16 nf=20 ad=2.44 as=2.44 pd=26.8 ps=26.8 $ twenty nmos units, long so they return current with little conductance

* each step is a pair of pmos cells, one on each node of a pair, whose sources meet on a switched tail.
* in differential mode the tail node is a virtual ground, so each cell adds its output conductance;
* in common mode the tail node follows and the cells add almost nothing, which keeps the common
* mode under-cancelled whatever the code.
* a code k switches k units onto the replica drains and 4 (15 - k) units onto the outputs. at
* mid code the two sides balance, so the drift of the cells with temperature and supply cancels
* there and grows only with the distance from mid code

* bit 0
xi0p trimn0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi0n trimn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcpr0p repp gr0 yr0 yr0 sky130_fd_pr__pfet_01v8_lvt w=0.43 l=4 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ 1 unit
xcpr0n repn gr0 yr0 yr0 sky130_fd_pr__pfet_01v8_lvt w=0.43 l=4 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ 1 unit
xtpr0 yr0 vup tr0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=4 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ tail of 2 units
xspr0 tr0 trimn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch in deep triode
xgnr0 gr0 trim0 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpr0 gr0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypr0 yr0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcnr0p repp vdn snr0p vss sky130_fd_pr__nfet_01v8 w=0.43 l=16 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ returns the dc current of the pmos cell
xsnr0p snr0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ switch
xcnr0n repn vdn snr0n vss sky130_fd_pr__nfet_01v8 w=0.43 l=16 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ returns the dc current of the pmos cell
xsnr0n snr0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.15 nf=1 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ switch
xcpo0p outp go0 yo0 yo0 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=4 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit
xcpo0n outn go0 yo0 yo0 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=4 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit
xtpo0 yo0 vup to0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ tail of 8 units
xspo0 to0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=0.35 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch in deep triode
xgno0 go0 trimn0 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpo0 go0 trimn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypo0 yo0 trimn0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcno0p outp vdn sno0p vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsno0p sno0p trimn0 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch
xcno0n outn vdn sno0n vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsno0n sno0n trimn0 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch

* bit 1
xi1p trimn1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi1n trimn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcpr1p repp gr1 yr1 yr1 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=4 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ 2 unit
xcpr1n repn gr1 yr1 yr1 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=4 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ 2 unit
xtpr1 yr1 vup tr1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.69 l=4 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ tail of 4 units
xspr1 tr1 trimn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.69 l=0.35 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch in deep triode
xgnr1 gr1 trim1 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpr1 gr1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypr1 yr1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcnr1p repp vdn snr1p vss sky130_fd_pr__nfet_01v8 w=0.85 l=16 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ returns the dc current of the pmos cell
xsnr1p snr1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch
xcnr1n repn vdn snr1n vss sky130_fd_pr__nfet_01v8 w=0.85 l=16 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ returns the dc current of the pmos cell
xsnr1n snr1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=2 ad=0.246 as=0.246 pd=2.86 ps=2.86 $ switch
xcpo1p outp go1 yo1 yo1 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit
xcpo1n outn go1 yo1 yo1 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit
xtpo1 yo1 vup to1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=4 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ tail of 16 units
xspo1 to1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=0.35 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ switch in deep triode
xgno1 go1 trimn1 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpo1 go1 trimn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypo1 yo1 trimn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcno1p outp vdn sno1p vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsno1p sno1p trimn1 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch
xcno1n outn vdn sno1n vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsno1n sno1n trimn1 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch

* bit 2
xi2p trimn2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi2n trimn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcpr2p repp gr2 yr2 yr2 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=4 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit
xcpr2n repn gr2 yr2 yr2 sky130_fd_pr__pfet_01v8_lvt w=1.69 l=4 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ 4 unit
xtpr2 yr2 vup tr2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ tail of 8 units
xspr2 tr2 trimn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.37 l=0.35 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch in deep triode
xgnr2 gr2 trim2 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpr2 gr2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypr2 yr2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcnr2p repp vdn snr2p vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsnr2p snr2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch
xcnr2n repn vdn snr2n vss sky130_fd_pr__nfet_01v8 w=1.69 l=16 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ returns the dc current of the pmos cell
xsnr2n snr2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.15 nf=4 ad=0.49 as=0.49 pd=5.7 ps=5.7 $ switch
xcpo2p outp go2 yo2 yo2 sky130_fd_pr__pfet_01v8_lvt w=6.73 l=4 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ 16 unit
xcpo2n outn go2 yo2 yo2 sky130_fd_pr__pfet_01v8_lvt w=6.73 l=4 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ 16 unit
xtpo2 yo2 vup to2 vdd sky130_fd_pr__pfet_01v8_lvt w=13.45 l=4 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ tail of 32 units
xspo2 to2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.45 l=0.35 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ switch in deep triode
xgno2 go2 trimn2 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpo2 go2 trimn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypo2 yo2 trimn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcno2p outp vdn sno2p vss sky130_fd_pr__nfet_01v8 w=6.73 l=16 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ returns the dc current of the pmos cell
xsno2p sno2p trimn2 vss vss sky130_fd_pr__nfet_01v8 w=6.73 l=0.15 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ switch
xcno2n outn vdn sno2n vss sky130_fd_pr__nfet_01v8 w=6.73 l=16 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ returns the dc current of the pmos cell
xsno2n sno2n trimn2 vss vss sky130_fd_pr__nfet_01v8 w=6.73 l=0.15 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ switch

* bit 3
xi3p trimn3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xi3n trimn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xcpr3p repp gr3 yr3 yr3 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit
xcpr3n repn gr3 yr3 yr3 sky130_fd_pr__pfet_01v8_lvt w=3.37 l=4 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ 8 unit
xtpr3 yr3 vup tr3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=4 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ tail of 16 units
xspr3 tr3 trimn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.73 l=0.35 nf=16 ad=1.952 as=1.952 pd=22.74 ps=22.74 $ switch in deep triode
xgnr3 gr3 trim3 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpr3 gr3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypr3 yr3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcnr3p repp vdn snr3p vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsnr3p snr3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch
xcnr3n repn vdn snr3n vss sky130_fd_pr__nfet_01v8 w=3.37 l=16 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ returns the dc current of the pmos cell
xsnr3n snr3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.37 l=0.15 nf=8 ad=0.977 as=0.977 pd=11.38 ps=11.38 $ switch
xcpo3p outp go3 yo3 yo3 sky130_fd_pr__pfet_01v8_lvt w=13.45 l=4 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ 32 unit
xcpo3n outn go3 yo3 yo3 sky130_fd_pr__pfet_01v8_lvt w=13.45 l=4 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ 32 unit
xtpo3 yo3 vup to3 vdd sky130_fd_pr__pfet_01v8_lvt w=26.89 l=4 nf=64 ad=7.798 as=7.798 pd=90.9 ps=90.9 $ tail of 64 units
xspo3 to3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.89 l=0.35 nf=64 ad=7.798 as=7.798 pd=90.9 ps=90.9 $ switch in deep triode
xgno3 go3 trimn3 vtrim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes vtrim to the cell gates while the step is on; long, because off it holds vdd against vtrim and its leakage would pull the divider up at 70 c
xgpo3 go3 trimn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cell gates at vdd while the step is off, so they cannot leak between the halves; long so its own leakage stays out of vtrim
xypo3 yo3 trimn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the idle tail node to vdd, where the cells' wells belong, instead of leaving it floating
xcno3p outp vdn sno3p vss sky130_fd_pr__nfet_01v8 w=13.45 l=16 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ returns the dc current of the pmos cell
xsno3p sno3p trimn3 vss vss sky130_fd_pr__nfet_01v8 w=13.45 l=0.15 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ switch
xcno3n outn vdn sno3n vss sky130_fd_pr__nfet_01v8 w=13.45 l=16 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ returns the dc current of the pmos cell
xsno3n sno3n trimn3 vss vss sky130_fd_pr__nfet_01v8 w=13.45 l=0.15 nf=32 ad=3.9 as=3.9 pd=45.46 ps=45.46 $ switch

.ends
