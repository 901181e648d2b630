* ============================================================================
* gmc_transconductor.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_transconductor inp inn outp outn vcmfb vbp vbn vdd vss
xm1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2
xm2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2
xm3 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=4
xm4 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=4
xm5 d1 vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=4
xm6 d2 vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=4
xm7 outn vbp d1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4
xm8 outp vbp d2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4
xr1 s1 xr_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.09
xr2 xr_1 s2 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.09
.ends gmc_transconductor
