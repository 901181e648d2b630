* cascode_rout.sp   output resistance of an nfet cascode mirror
* ============================================================================
* The four devices follow the cascode current mirror of the reference notes.
* xm2 is the output cascode and xm4 the device below it.

.param w=6 l=4 ibias=6u vout=1.0

vdd   vdd   0     {vdd}
iref  vdd   a     {ibias}
xm1   a     a     b     0     sky130_fd_pr__nfet_01v8  w={w} l={l}
xm3   b     b     0     0     sky130_fd_pr__nfet_01v8  w={w} l={l}
xm2   out   a     c     0     sky130_fd_pr__nfet_01v8  w={w} l={l}
xm4   c     b     0     0     sky130_fd_pr__nfet_01v8  w={w} l={l}
vout  out   0     dc {vout} ac 1

.control
op
let vsb_cascode = v(c)
print vsb_cascode
ac lin 1 1k 1k
let rout_mohm = 1e-6/abs(i(vout))
print rout_mohm
.endc

.end
