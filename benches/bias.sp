* bias.sp   core current and bias voltages of the constant-gm bias
* ============================================================================
* The core current is read from a probe nfet sized like the core diode, whose
* drain follows vbn, so it carries exactly the diode's current.

.include ../netlist/gmc_bias.spice

* supply and cell under test
vdd      vdd   0    {vdd}
xdut     vbn   vbp  vdd   0     gmc_bias

* core current probe
eprobe   pd    0    vbn   0     1
xprobe   pd    vbn  0     0     sky130_fd_pr__nfet_01v8  w=3 l=2 m=2

.control
op
let core_ua = 1e6*abs(i(eprobe))
let idd_ua = -1e6*i(vdd)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print core_ua idd_ua vbn_v vbp_v
.endc

.end
