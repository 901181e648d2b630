* core_current.sp   core current of the drawn bias cell
* ============================================================================
* The probe nfet is sized like the core diode and its drain follows vbn, so it
* carries exactly the diode's current.

.include ../../netlist/gmc_bias.spice

vdd      vdd   0    {vdd}
xbias    vbn   vbp  vdd   0     gmc_bias
eprobe   pd    0    vbn   0     1
xprobe   pd    vbn  0     0     sky130_fd_pr__nfet_01v8  w=3 l=2 m=2

.control
op
let core_ua = 1e6*abs(i(eprobe))
print core_ua
.endc

.end
