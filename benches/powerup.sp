* powerup.sp   the whole filter after a supply ramp from 0 V
* ============================================================================
* The supply ramps from 0 V over 10 us (ramp=0) or over the startup bench's
* 1 ms (ramp=1), every node starting at 0 V (uic). The trim inputs follow
* the supply at the register's reset code, and the inputs follow the block's
* own vcm. 10 us after the ramp life_mv reads the largest distance of either
* output or either side of node X from vcm, and core_ua the bias core's
* current through a replica of its diode device. A dead or latched filter
* sits about 0.75 V from vcm; the CMFB's own error belongs to cmfb_error_mc.

.include ../netlist/gmc_lpf.spice
.include ../netlist/gmc_transconductor.spice
.include ../netlist/gmc_cmfb.spice
.include ../netlist/gmc_bias.spice
.include ../netlist/gmc_vcm.spice
.include ../netlist/gmc_trim_array.spice

.param ramp=0 code=7 cload=0.75p
.param tramp={ternary_fcn(ramp > 0.5, 1m, 10u)}

* ramped supply, trim code and ADC load
vdd      vdd   0     pwl(0 0 {tramp} {vdd})
vsel     sel   0     {ramp}
et0      t0    0     vdd   0     {code - 2*floor(code/2)}
et1      t1    0     vdd   0     {floor(code/2) - 2*floor(code/4)}
et2      t2    0     vdd   0     {floor(code/4) - 2*floor(code/8)}
et3      t3    0     vdd   0     {floor(code/8)}
clp      outp  0     {cload}
cln      outn  0     {cload}

* inputs at the block's own vcm
evin     vin   0     vcm   0     1
rinp     vin   inp   1
rinn     vin   inn   1

* filter under test
xdut     inp   inn   outp  outn  vcm   t0    t1    t2    t3    vdd   0     gmc_lpf

* core current probe, the bias cell's diode device copied
eprobe   pd    0     xdut.vbn 0  1
xprobe   pd    xdut.vbn 0  0     sky130_fd_pr__nfet_01v8  w=3 l=2 m=2

.control
op
let slow = v(sel)
if slow > 0.5
  tran 100n 1.02m 0 1u uic
  let read_at = 1.01m
else
  tran 10n 21u 0 20n uic
  let read_at = 20u
end
meas tran outp_v find v(outp) at=$&read_at
meas tran outn_v find v(outn) at=$&read_at
meas tran xp_v find v(xdut.xp) at=$&read_at
meas tran xn_v find v(xdut.xn) at=$&read_at
meas tran vcm_v find v(vcm) at=$&read_at
meas tran core_a find i(eprobe) at=$&read_at
let distance = abs(vector(4))
let distance[0] = abs(outp_v - vcm_v)
let distance[1] = abs(outn_v - vcm_v)
let distance[2] = abs(xp_v - vcm_v)
let distance[3] = abs(xn_v - vcm_v)
let life_mv = 1000*vecmax(distance)
let core_ua = 1e6*abs(core_a)
print life_mv
print core_ua
.endc

.end
