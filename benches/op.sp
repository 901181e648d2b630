* op.sp   supply current and headroom of the whole filter
* ============================================================================
* The inputs sit at vin_cm when it is set and at the block's own vcm
* otherwise, at the reset trim code. The post script reads the least
* VDS - VDSAT of every conducting device but the bias cell's start-up, which
* works in triode by design. The trim switches carry no DC current.

.include ../netlist/gmc_lpf.spice
.include ../netlist/gmc_transconductor.spice
.include ../netlist/gmc_cmfb.spice
.include ../netlist/gmc_bias.spice
.include ../netlist/gmc_vcm.spice
.include ../netlist/gmc_trim_array.spice

.param b0=0 b1=0 b2=0 b3=0 cload=0.75p vin_cm=0 held=0

* supply, trim code and ADC load
vdd      vdd   0     {vdd}
vt0      t0    0     {b0*vdd}
vt1      t1    0     {b1*vdd}
vt2      t2    0     {b2*vdd}
vt3      t3    0     {b3*vdd}
clp      outp  0     {cload}
cln      outn  0     {cload}

* inputs at vin_cm when it is set, at the block's own vcm otherwise
evin     vin   vfix  vcm   0     {ternary_fcn(vin_cm > 0, 0, 1)}
vvin     vfix  0     {vin_cm}
vinp     inp   vin   dc 0  ac 0.5
vinn     inn   vin   dc 0  ac -0.5

* filter under test
xdut     inp   inn   outp  outn  vcm   t0    t1    t2    t3    vdd   0     gmc_lpf
vheld    held  0     {held}

* Starting point on every node the CMFB loops hold, and 1 TOhm from every node
* to ground. Without them ngspice's gmin stepping can settle where the CMFB
* degeneration resistors, whose card raises R with the voltage across them,
* hold hundreds of volts. The shunts draw picoamperes.
.nodeset v(outp)={0.615*vdd} v(outn)={0.615*vdd} v(xdut.xp)={0.615*vdd} v(xdut.xn)={0.615*vdd}
.nodeset v(xdut.vcmfbx)={vdd-1.12} v(xdut.vcmfby)={vdd-1.12} v(xdut.vbn)=0.62 v(xdut.vbp)={vdd-1.35}
.nodeset v(xdut.xcmx.sa1)={0.615*vdd-0.7} v(xdut.xcmx.sa2)={0.615*vdd-0.7} v(xdut.xcmx.da)={vdd-1.12}
.nodeset v(xdut.xcmx.sb1)={0.615*vdd-0.7} v(xdut.xcmx.sb2)={0.615*vdd-0.7}
.nodeset v(xdut.xcmy.sa1)={0.615*vdd-0.7} v(xdut.xcmy.sa2)={0.615*vdd-0.7} v(xdut.xcmy.da)={vdd-1.12}
.nodeset v(xdut.xcmy.sb1)={0.615*vdd-0.7} v(xdut.xcmy.sb2)={0.615*vdd-0.7}
.options rshunt=1e12

.control
op
let idd_ua = -1e6*i(vdd)
print idd_ua
show m : id vds vdsat
.endc

.end
