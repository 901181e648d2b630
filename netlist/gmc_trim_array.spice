* ============================================================================
* gmc_trim_array.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_trim_array xp xn yp yn trim0 trim1 trim2 trim3 vdd vss
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 w=21.83 l=21.83 m=1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 w=21.83 l=21.83 m=1
xc2a yp yn sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09 m=1
xc2b yn yp sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09 m=1
xgxp xp vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 m=1
xgxn xn vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 m=1
xgyp yp vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 m=1
xgyn yn vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 m=1
xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xip0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xip1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xip2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xip3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xcx0p xp ux0p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=2
xsnx0p ux0p trim0 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xspx0p ux0p trimb0 xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xcx0n xn ux0n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=2
xsnx0n ux0n trim0 xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xspx0n ux0n trimb0 xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xcy0p yp uy0p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=1
xsny0p uy0p trim0 yn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xspy0p uy0p trimb0 yn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xcy0n yn uy0n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=1
xsny0n uy0n trim0 yp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
xspy0n uy0n trimb0 yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xcx1p xp ux1p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=4
xsnx1p ux1p trim1 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xspx1p ux1p trimb1 xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
xcx1n xn ux1n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=4
xsnx1n ux1n trim1 xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xspx1n ux1n trimb1 xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
xcy1p yp uy1p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=2
xsny1p uy1p trim1 yn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xspy1p uy1p trimb1 yn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xcy1n yn uy1n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=2
xsny1n uy1n trim1 yp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xspy1n uy1n trimb1 yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xcx2p xp ux2p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=8
xsnx2p ux2p trim2 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xspx2p ux2p trimb2 xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8
xcx2n xn ux2n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=8
xsnx2n ux2n trim2 xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xspx2n ux2n trimb2 xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8
xcy2p yp uy2p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=4
xsny2p uy2p trim2 yn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xspy2p uy2p trimb2 yn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
xcy2n yn uy2n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=4
xsny2n uy2n trim2 yp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
xspy2n uy2n trimb2 yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
xcx3p xp ux3p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=16
xsnx3p ux3p trim3 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
xspx3p ux3p trimb3 xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16
xcx3n xn ux3n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=16
xsnx3n ux3n trim3 xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
xspx3n ux3n trimb3 xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16
xcy3p yp uy3p sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=8
xsny3p uy3p trim3 yn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xspy3p uy3p trimb3 yn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8
xcy3n yn uy3n sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 m=8
xsny3n uy3n trim3 yp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
xspy3n uy3n trimb3 yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8
.ends gmc_trim_array
