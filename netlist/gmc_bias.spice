* ============================================================================
* gmc_bias.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_bias vbn vbp vdd vss
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=2
xm2 pd vbn rs vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=8
xm3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 m=2
xm4 vbn pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 m=2
xr1 rs xr_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.99
xr2 xr_1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.99
xm5 pd su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
xm6 su vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 m=1
xm10 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 m=1
xm7 su vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=2
xm8 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=2
xm9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 m=1
.ends gmc_bias
