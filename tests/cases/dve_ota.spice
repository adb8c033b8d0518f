.subckt ulura_ota inp inn outp outn vdd vss vcasn vbn vbr vbt vref vbpd vbnd trim0 trim0b
xcore inp inn outp outn repp repn foldrp foldrn vgp vgn vcasn vbn vbr vcmfb vbt vdd vss ulura_ota_core $ gain stage and dve legs
xeap outp repp vgp vbt vbn vdd vss ulura_error_amp $ holds repp at outp
xean outn repn vgn vbt vbn vdd vss ulura_error_amp $ holds repn at outn
xcmfb outp outn repp repn cm vref vcmfb vbt vdd vss ulura_cmfb $ output common mode
xdac foldrp foldrn trim0 trim0b vbpd vbnd vdd vss ulura_trim_dac $ one bit of the trim
.ends
