* ============================================================================
* gmc_lpf.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_lpf inp inn outp outn vcm trim0 trim1 trim2 trim3 vdd vss
xgin inp inn xp xn vcmfbx vbp vbn vdd vss gmc_transconductor
xgfb outn outp xp xn vcmfbx vbp vbn vdd vss gmc_transconductor
xgf xp xn outp outn vcmfby vbp vbn vdd vss gmc_transconductor
xgd outn outp outp outn vcmfby vbp vbn vdd vss gmc_transconductor
xcmx xp xn vcm vcmfbx vbn vbp vdd vss gmc_cmfb
xcmy outp outn vcm vcmfby vbn vbp vdd vss gmc_cmfb
xbias vbn vbp vdd vss gmc_bias
xvcm vcm vdd vss gmc_vcm
xtrim xp xn outp outn trim0 trim1 trim2 trim3 vdd vss gmc_trim_array
.ends gmc_lpf
