* cs_gain.sp   nfet common-source stage with a pfet current-source load
* ============================================================================
* The gate is biased from the drain through 1 TOhm, so VDS = VGS at DC, and
* the signal comes in through 1 F.

.param w_nfet=8 l_nfet=4 w_pfet=6 l_pfet=2 ibias=6u

vdd   vdd   0     {vdd}
iref  ref   0     {ibias}
xmr   ref   ref   vdd   vdd   sky130_fd_pr__pfet_01v8  w={w_pfet} l={l_pfet}
xml   out   ref   vdd   vdd   sky130_fd_pr__pfet_01v8  w={w_pfet} l={l_pfet}
xmn   out   g     0     0     sky130_fd_pr__nfet_01v8  w={w_nfet} l={l_nfet}
rf    out   g     1e12
cin   in    g     1
vin   in    0     dc 0 ac 1

.control
op
let vds_nfet_v = v(out)
print vds_nfet_v
ac lin 1 1k 1k
let cs_gain = abs(v(out))
print cs_gain
.endc

.end
