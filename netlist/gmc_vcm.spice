* ============================================================================
* gmc_vcm.spice   generated from sizes.json by akitune.netlist
* ============================================================================

.subckt gmc_vcm vcm vdd vss
xrt1 vdd xrt_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrt2 xrt_1 xrt_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrt3 xrt_2 xrt_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrt4 xrt_3 xrt_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrt5 xrt_4 vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb1 vcm xrb_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb2 xrb_1 xrb_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb3 xrb_2 xrb_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb4 xrb_3 xrb_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb5 xrb_4 xrb_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb6 xrb_5 xrb_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb7 xrb_6 xrb_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
xrb8 xrb_7 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=14.63
.ends gmc_vcm
