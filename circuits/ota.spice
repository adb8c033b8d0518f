.subckt ulura_ota vdd vss inp inn outp outn vcm vtrim trim3 trim2 trim1 trim0 vbp vbn vcasn
xcore vdd vss inp inn outp outn repp repn vgp vgn vcmfb vbp vbn vcasn ulura_ota_core
xeap vdd vss outp repp vgp vbp vbn ulura_error_amp
xean vdd vss outn repn vgn vbp vbn ulura_error_amp
xcmfb vdd vss outp outn repp repn vcm vcmfb vbp ulura_cmfb
xdac vdd vss repp repn outp outn trim3 trim2 trim1 trim0 vbn vtrim ulura_trim_dac
.ends
