* ============================================================================
* nfet_id.sp   nfet drain current at full gate drive
* ============================================================================

vd  d  0  {vdd}
vg  g  0  {vdd}
xm1 d  g  0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
op
let id = -i(vd)
print id
.endc
