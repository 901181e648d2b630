* ============================================================================
* gmc_cmfb.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_cmfb outp outn vcm vcmfb vbn vbp vdd vss
xm1 da outp sa1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xm2 vcmfb vcm sa2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xm3 da outn sb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xm4 vcmfb vcm sb2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
xm5 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=3
xm6 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=3
xm7 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=3
xm8 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=3
xra1 sa1 sa2 vss sky130_fd_pr__res_xhigh_po_0p69 l=15.41
xrb1 sb1 sb2 vss sky130_fd_pr__res_xhigh_po_0p69 l=15.41
xm9 fb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=6
xm10 vcmfb vbp fb vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=6
xm11 fa da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=6
xm12 da vbp fa vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=6
.ends gmc_cmfb
