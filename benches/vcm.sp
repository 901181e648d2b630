* vcm.sp   common-mode reference of the block
* ============================================================================
* The source resistance is the pin's small-signal drop for a current drawn
* out of it.

.include ../netlist/gmc_vcm.spice

* supply, cell under test and pin load
vdd      vdd   0    {vdd}
xdut     vcm   vdd  0     gmc_vcm
iload    vcm   0    dc 0 ac 1

.control
op
let vcm_v = v(vcm)
let idd_ua = -1e6*i(vdd)
print vcm_v idd_ua
ac lin 1 1 1
let source_kohm = 1e-3*abs(v(vcm))
print source_kohm
.endc

.end
