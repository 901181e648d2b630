* cell.sp   one transconductor on the drawn bias, for the sizing report
* ============================================================================
* The loads are biased from a copy of one load side under its cascode, fed
* by four tail units, which is what the CMFB loop settles to. The cell and a
* CMFB amplifier have supplies of their own so their currents can be read.
* Capacitances are taken per side at 1 MHz with every other pin at AC
* ground. The sweeps move the input common mode with the outputs held, then
* the output common mode with the inputs held.

.include ../../netlist/gmc_transconductor.spice
.include ../../netlist/gmc_cmfb.spice
.include ../../netlist/gmc_bias.spice

.param vcm=1.1 tail_units=6

* supplies and bias
vdd      vdd   0     {vdd}
vddcell  vddc  0     {vdd}
vddcmfb  vddf  0     {vdd}
xbias    vbn   vbp   vdd   0     gmc_bias

* load gate from a replica of one load side
xsink    vcmfb vbn   0     0     sky130_fd_pr__nfet_01v8  w=3 l=2 m={tail_units}
xrepc    vcmfb vbp   rm    vdd   sky130_fd_pr__pfet_01v8  w=8 l=1 m=4
xrepl    rm    vcmfb vdd   vdd   sky130_fd_pr__pfet_01v8  w=6 l=2 m=4

* cell under test
xdut     inp   inn   outp  outn  vcmfb vbp   vbn   vddc  0     gmc_transconductor
vincm    cmi   0     dc {vcm}
vinp     inp   cmi   dc 0     ac 0
vinn     inn   cmi   dc 0     ac 0
voutcm   cmo   0     dc {vcm}
voutp    outp  cmo   dc 0     ac 0
voutn    outn  cmo   dc 0     ac 0

* CMFB amplifier with its sense inputs driven
xcmfb    sensep sensen vcm  fb    vbn   vbp   vddf  0     gmc_cmfb
vsensep  sensep 0    dc {vcm} ac 0
vsensen  sensen 0    dc {vcm}
vref     vcm   0     {vcm}

.save v(vbn) v(vbp) v(vcmfb) i(vddcell) i(vddcmfb) i(vdd) i(vinp) i(vinn) i(voutp) i(voutn) i(vsensep)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcmfb_v = v(vcmfb)
let cell_ua = -1e6*i(vddcell)
let cmfb_ua = -1e6*i(vddcmfb)
print vbn_v vbp_v vcmfb_v cell_ua cmfb_ua
show m : id vds vdsat

* Gm, outputs shorted to AC ground
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 1k 1k
let gm_us = 1e6*real(i(voutp) - i(voutn))/2
print gm_us

* capacitances per side
alter vinn acmag = 0
alter vinp acmag = 1
ac lin 1 1meg 1meg
let cin_ff = 1e15*abs(imag(i(vinp)))/(2*pi*1e6)
print cin_ff
alter vinp acmag = 0
alter voutp acmag = 1
ac lin 1 1meg 1meg
let cout_ff = 1e15*abs(imag(i(voutp)))/(2*pi*1e6)
print cout_ff
alter voutp acmag = 0
alter vsensep acmag = 1
ac lin 1 1meg 1meg
let csense_ff = 1e15*abs(imag(i(vsensep)))/(2*pi*1e6)
print csense_ff

* common-mode window
dc vincm 0.3 2.0 0.005
wrdata input_sweep.dat @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]
dc voutcm 0.2 1.8 0.005
wrdata output_sweep.dat @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]
.endc

.end
