* pair_range.sp   input and output common-mode ranges of the transconductor
* ============================================================================
* The first sweep moves the input common mode with the outputs held, the
* second the output common mode with the inputs held. The input sweep runs
* past the supply, so a range that reaches it can be told from a short
* sweep. The bias comes from
* ideal currents into kit diodes, as in the transconductor bench. Every
* device's id, vds and vdsat is written in the order of the cell's netlist.

.include ../../netlist/gmc_transconductor.spice

.param vcm=1.05 ibias=6u

* supplies
vdd      vdd   0    {vdd}
vref     vref  0    {vdd}

* bias references
irn      vref  vbn  {ibias}
xrn      vbn   vbn  0     0     sky130_fd_pr__nfet_01v8  w=3  l=2 m=4
irp      vcmfb 0    {ibias}
xrp      vcmfb vcmfb vref vref  sky130_fd_pr__pfet_01v8  w=6  l=2 m=4
irc      vbp   0    {ibias/2}
xrc      vbp   vbp  vref  vref  sky130_fd_pr__pfet_01v8  w=10 l=8 m=1

* cell under test
xdut inp inn outp outn vcmfb vbp vbn vdd 0 gmc_transconductor

* inputs and outputs, each pair tied
vinp     inp   0    dc {vcm}
vinn     inn   inp  0
voutp    outp  0    dc {vcm}
voutn    outn  outp 0

.save v(vbp) v(vbn)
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
let vbp_v = v(vbp)
let vbn_v = v(vbn)
print vbp_v vbn_v
dc vinp 0.3 2.0 0.005
wrdata input_sweep.dat @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]
alter vinp dc = 1.05
dc voutp 0.2 1.8 0.005
wrdata output_sweep.dat @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat]
.endc

.end
