* ============================================================================
* gmc_trim_array.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_trim_array xp xn yp yn trim0 trim1 trim2 trim3 vss
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 w=21.27 l=21.27 m=1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 w=21.27 l=21.27 m=1
xc2a yp yn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xc2b yn yp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xgxp xp vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=1
xgxn xn vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=1
xgyp yp vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=1
xgyn yn vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=1
xcx0p xp ux0p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=2
xsx0p ux0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xcx0n xn ux0n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=2
xsx0n ux0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xcy0p yp uy0p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=1
xsy0p uy0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xcy0n yn uy0n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=1
xsy0n uy0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xcx1p xp ux1p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=4
xsx1p ux1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xcx1n xn ux1n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=4
xsx1n ux1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xcy1p yp uy1p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=2
xsy1p uy1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xcy1n yn uy1n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=2
xsy1n uy1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xcx2p xp ux2p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=8
xsx2p ux2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xcx2n xn ux2n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=8
xsx2n ux2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xcy2p yp uy2p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=4
xsy2p uy2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xcy2n yn uy2n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=4
xsy2n uy2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xcx3p xp ux3p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=16
xsx3p ux3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
xcx3n xn ux3n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=16
xsx3n ux3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
xcy3p yp uy3p sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=8
xsy3p uy3p trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xcy3n yn uy3n sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31 m=8
xsy3n uy3n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
.ends gmc_trim_array
