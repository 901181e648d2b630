* cmfb.sp   common-mode loop of one filter node
* ============================================================================
* Two transconductors drive the node, their inputs at the drawn Vcm, and the
* CMFB amplifier drives their loads. The node carries the drawn trim array
* at code 'code', its C1 side on node X (node=0) or its C2 side and the ADC
* load cload on node Y (node=1); the other side hangs on 1 TOhm. The loop
* is broken at the amplifier's sense inputs: 1 TH closes it at DC, and the
* test signal comes in through 1 F. On node X the first cell is Gm_in, whose
* inputs sit at vin_cm when it is set and at the drawn vcm otherwise. The
* second cell is wired as the damping cell, outputs back to its inputs
* through 1 TH, so the node's differential DC level is held as the filter's
* loop holds it, while at AC its inputs rest on vcm.

.include ../netlist/gmc_transconductor.spice
.include ../netlist/gmc_cmfb.spice
.include ../netlist/gmc_bias.spice
.include ../netlist/gmc_vcm.spice
.include ../netlist/gmc_trim_array.spice

.param node=0 code=0 cload=0.5p vin_cm=0

* supply, bias and reference
vdd      vdd   0     {vdd}
xbias    vbn   vbp   vdd   0     gmc_bias
xvcm     vcm   vdd   0     gmc_vcm

* node under test
evin     vin   vfix  vcm   0     {ternary_fcn(vin_cm > 0, 0, 1)}
vvin     vfix  0     {vin_cm}
xcell1   vin   vin   outp  outn  vcmfb vbp   vbn   vdd   0     gmc_transconductor
xcell2   fbp   fbn   outp  outn  vcmfb vbp   vbn   vdd   0     gmc_transconductor
lfbp     outn  fbp   1t
lfbn     outp  fbn   1t
cfbp     fbp   vcm   1
cfbn     fbn   vcm   1
xcmfb    sensep sensen vcm vcmfb vbn   vbp   vdd   0     gmc_cmfb

* the node's capacitors: the trim array at the code, and the ADC load on Y
vt0      t0    0     {vdd*(code - 2*floor(code/2))}
vt1      t1    0     {vdd*(floor(code/2) - 2*floor(code/4))}
vt2      t2    0     {vdd*(floor(code/4) - 2*floor(code/8))}
vt3      t3    0     {vdd*floor(code/8)}
xtrim    axp   axn   ayp   ayn   t0    t1    t2    t3    vdd   0     gmc_trim_array
rxp      outp  axp   {ternary_fcn(node > 0.5, 1e12, 1e-3)}
rxn      outn  axn   {ternary_fcn(node > 0.5, 1e12, 1e-3)}
ryp      outp  ayp   {ternary_fcn(node > 0.5, 1e-3, 1e12)}
ryn      outn  ayn   {ternary_fcn(node > 0.5, 1e-3, 1e12)}
clp      outp  0     {node*cload}
cln      outn  0     {node*cload}

* loop break
lbp      outp  sensep 1t
lbn      outn  sensen 1t
cip      sensep test  1
cin      sensen test  1
vtest    test  0     dc 0 ac 1

* Starting point on every net but the trim units' inner plates, which float
* behind an open gate, and 1 TOhm from every node to ground. Without them
* ngspice's gmin stepping can settle where the degeneration resistors, whose
* card lowers R at large voltages across them, hold hundreds of volts (tt,
* -40 C, Gm_in's inputs at 1.25 V, on the extraction). The shunts draw
* picoamperes.
.nodeset v(outp)={0.615*vdd} v(outn)={0.615*vdd} v(vcmfb)={vdd-1.12} v(vbn)=0.62 v(vbp)={vdd-1.35}
.nodeset v(xcmfb.sa1)={0.615*vdd-0.7} v(xcmfb.sa2)={0.615*vdd-0.7} v(xcmfb.da)={vdd-1.12}
.nodeset v(xcmfb.sb1)={0.615*vdd-0.7} v(xcmfb.sb2)={0.615*vdd-0.7}
.nodeset v(xcmfb.fa)={vdd-0.16} v(xcmfb.fb)={vdd-0.16}
.nodeset v(xbias.pd)={vdd-1.2} v(xbias.rs)={0.05} v(xbias.su)={0.01} v(xbias.pu)={vdd-0.2} v(xbias.xr_1)={0.025}
.nodeset v(xcell1.s1)={ternary_fcn(vin_cm > 0, vin_cm, 0.615*vdd)-0.72} v(xcell1.s2)={ternary_fcn(vin_cm > 0, vin_cm, 0.615*vdd)-0.72}
.nodeset v(xcell1.xr_1)={ternary_fcn(vin_cm > 0, vin_cm, 0.615*vdd)-0.72} v(xcell1.d1)={vdd-0.16} v(xcell1.d2)={vdd-0.16}
.nodeset v(xcell2.s1)={0.615*vdd-0.72} v(xcell2.s2)={0.615*vdd-0.72} v(xcell2.xr_1)={0.615*vdd-0.72} v(xcell2.d1)={vdd-0.16} v(xcell2.d2)={vdd-0.16}
.nodeset v(sensep)={0.615*vdd} v(sensen)={0.615*vdd} v(fbp)={0.615*vdd} v(fbn)={0.615*vdd}
.nodeset v(xvcm.xrt_1)={12/13*vdd} v(xvcm.xrt_2)={11/13*vdd} v(xvcm.xrt_3)={10/13*vdd} v(xvcm.xrt_4)={9/13*vdd}
.nodeset v(xvcm.xrb_1)={7/13*vdd} v(xvcm.xrb_2)={6/13*vdd} v(xvcm.xrb_3)={5/13*vdd} v(xvcm.xrb_4)={4/13*vdd} v(xvcm.xrb_5)={3/13*vdd} v(xvcm.xrb_6)={2/13*vdd} v(xvcm.xrb_7)={1/13*vdd}
.options rshunt=1e12

* differential test current, off for the loop run
idiff    outp  outn  dc 0 ac 0

.control
op
let cm_error_mv = 1000*abs((v(outp) + v(outn))/2 - v(vcm))
let vcm_v = v(vcm)
let vcmfb_v = v(vcmfb)
let idd_ua = -1e6*i(vdd)
print cm_error_mv vcm_v vcmfb_v idd_ua
show m : id vds vdsat

ac dec 40 1k 1g
let loop = (v(outp) + v(outn))/2/v(sensep)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let phase_margin_deg = phase_deg
print phase_margin_deg

* differential resistance of the node, loop closed at DC
alter vtest acmag = 0
alter idiff acmag = 1
ac lin 1 10 10
let node_rout_mohm = 1e-6*abs(real(v(outp) - v(outn)))
print node_rout_mohm
.endc

.end
