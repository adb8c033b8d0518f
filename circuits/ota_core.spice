.subckt ulura_ota_core vdd vss inp inn outp outn repp repn vgp vgn vcmfb vbp vbn vcasn

* bias masters
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ 1 uA master of every pmos source, two unit fingers for a tail error within the cmfb range
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 1 uA master of every nmos sink, long because sink flicker noise falls as 1/l2
xmca vcasn vcasn casb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the cascode gate-source drop at a quarter of its density
xmcb casb vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the folding node some 70 mv lower than a 0.5 um device would, so the output cascodes keep their headroom at 1.3 v and 70 c with the common mode 50 mv low

* input pair and tail
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=24 ad=27.8 as=27.8 pd=206 ps=206 $ 12 uA, 24 unit fingers, vdsat near 0.1 v at ss_cold
xm1p foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=40 ad=116 as=116 pd=823 ps=823 $ 6 uA weak inversion, 1600 um2 for flicker; 4 um keeps its output conductance small, which the replica cannot copy
xm1n foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=40 ad=116 as=116 pd=823 ps=823 $ matched to xm1p

* folding sinks
xm5p foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 nf=6 ad=4.35 as=4.35 pd=33.5 ps=33.5 $ 6 fingers of the master, leaves the cmfb sink near 1 uA, mid range
xm5n foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 nf=6 ad=4.35 as=4.35 pd=33.5 ps=33.5 $ matched to xm5p
xmcp foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ cmfb sink, 1 to 1 with the cmfb diode so a balanced pair gives the 1 uA the leg needs
xmcn foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ matched to xmcp

* output legs
xm3p outp vcasn foldp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ 0.7 uA cascode in weak inversion, long so the folding node conductance it passes up stays small
xm3n outn vcasn foldn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ matched to xm3p
xm7p outp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 nf=4 ad=0.73 as=0.73 pd=6.2 ps=6.2 $ dve load, 0.6 uA in strong inversion for matching and low noise
xm7n outn vgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=20 nf=4 ad=0.73 as=0.73 pd=6.2 ps=6.2 $ matched to xm7p

* replica legs
xm9p repp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 nf=1 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ dve mirror input, one finger of xm7p so n = 4
xm9n repn vgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 nf=1 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ matched to xm9p
xm4p repp vcasn foldrp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ one finger of xm3p, same density
xm4n repn vcasn foldrn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to xm4p
xm6p foldrp vbn m6p vss sky130_fd_pr__nfet_01v8 w=1.26 l=20 nf=2 ad=0.37 as=0.37 pd=3.7 ps=3.7 $ replica sink from the bias, two in series for 40 um, because its flicker noise reaches the output n times over
xm6pb m6p vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=20 nf=2 ad=0.37 as=0.37 pd=3.7 ps=3.7 $ lower half of xm6p
xm6n foldrn vbn m6n vss sky130_fd_pr__nfet_01v8 w=1.26 l=20 nf=2 ad=0.37 as=0.37 pd=3.7 ps=3.7 $ matched to xm6p
xm6nb m6n vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=20 nf=2 ad=0.37 as=0.37 pd=3.7 ps=3.7 $ lower half of xm6n

* replica node and output capacitors
* the positive path of each dve loop runs through the output and the negative one through the
* replica drain, so the output must carry well over n times the replica capacitance or the
* positive path wins above a few hundred khz. the output is the slow node, as in a dve stage
xcrp repp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the dve loop crossover under the error amplifier output pole
xcrn repn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcrp
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pf, so the output holds some four times n times the replica capacitance, and the cmfb crossover sits under its sink gate pole
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ matched to xcop
.ends
