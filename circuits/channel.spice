.subckt ulura_channel vdd vss inp inn outp outn trim3 trim2 trim1 trim0 settle overload

* amplifier, crossed so that outp follows inp
xota vdd vss gp gn outn outp vcm vtrim trim3 trim2 trim1 trim0 vbp vbn vcasn ulura_ota
xbias vdd vss vbp vbn vcasn iset vcm vtrim vlow ulura_bias
xsettle vdd vss iset vcm gn outn gp outp settle trip overload released ulura_settle

* overload window, each output against 0.2 vdd and 0.6 vdd
xovl vdd vss outp outn vtrim vlow iset released trip ulura_overload

* feedback
xcfp gn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one unit, sets the gain of 100 with cin
xcfn gp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcfp
xrfp gn outn vss ulura_pseudo_res
xrfn gp outp vss ulura_pseudo_res

* input capacitors, 100 units each, bottom plate on the electrode side
xcip1 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip2 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip3 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip4 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip5 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip6 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip7 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip8 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip9 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip10 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip11 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip12 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip13 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip14 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip15 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip16 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip17 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip18 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip19 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip20 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip21 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip22 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip23 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip24 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip25 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip26 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip27 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip28 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip29 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip30 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip31 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip32 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip33 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip34 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip35 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip36 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip37 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip38 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip39 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip40 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip41 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip42 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip43 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip44 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip45 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip46 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip47 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip48 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip49 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip50 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip51 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip52 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip53 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip54 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip55 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip56 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip57 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip58 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip59 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip60 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip61 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip62 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip63 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip64 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip65 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip66 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip67 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip68 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip69 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip70 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip71 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip72 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip73 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip74 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip75 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip76 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip77 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip78 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip79 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip80 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip81 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip82 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip83 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip84 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip85 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip86 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip87 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip88 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip89 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip90 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip91 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip92 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip93 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip94 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip95 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip96 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip97 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip98 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip99 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcip100 inp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin1 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin2 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin3 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin4 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin5 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin6 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin7 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin8 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin9 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin10 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin11 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin12 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin13 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin14 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin15 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin16 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin17 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin18 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin19 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin20 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin21 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin22 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin23 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin24 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin25 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin26 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin27 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin28 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin29 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin30 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin31 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin32 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin33 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin34 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin35 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin36 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin37 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin38 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin39 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin40 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin41 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin42 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin43 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin44 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin45 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin46 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin47 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin48 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin49 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin50 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin51 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin52 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin53 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin54 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin55 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin56 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin57 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin58 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin59 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin60 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin61 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin62 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin63 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin64 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin65 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin66 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin67 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin68 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin69 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin70 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin71 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin72 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin73 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin74 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin75 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin76 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin77 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin78 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin79 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin80 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin81 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin82 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin83 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin84 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin85 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin86 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin87 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin88 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin89 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin90 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin91 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin92 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin93 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin94 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin95 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin96 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin97 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin98 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin99 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin100 inn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
cwgp gp vss 50f
cwgn gn vss 50f
cwop outp vss 20f
cwon outn vss 20f
cwvl vlow vss 10f
cwtr trip vss 20f
cwrel released vss 20f
.ends
