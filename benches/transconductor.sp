* transconductor.sp   Gm, output resistance and headroom of one cell
* ============================================================================
* Outputs are held at the common mode by the testbench's own sources, so the
* cell needs no CMFB here. The bias comes from ideal currents into kit diodes
* sized like the devices they bias, and the cascode reference copies the bias
* cell's diode at its share of the current. bias_scale stands for the constant-gm
* core, which draws more than its tt_27 current at the hot corners, and
* vin_cm sets the input common mode apart from the output's.

.include ../netlist/gmc_transconductor.spice

.param vdd=1.8 vcm=1.1 vin_cm=1.1 ibias=5.4u bias_scale=1 swing=0.05

* supplies
vdd      vdd   0    {vdd}
vref     vref  0    {vdd}

* bias references
irn      vref  vbn  {ibias*bias_scale}
xrn      vbn   vbn  0     0     sky130_fd_pr__nfet_01v8  w=3  l=2 m=4
irp      vcmfb 0    {ibias*bias_scale}
xrp      vcmfb vcmfb vref vref  sky130_fd_pr__pfet_01v8  w=6  l=2 m=4
irc      vbp   0    {ibias*bias_scale/2}
xrc      vbp   vbp  vref  vref  sky130_fd_pr__pfet_01v8  w=10 l=8 m=1

* cell under test
xdut inp inn outp outn vcmfb vbp vbn vdd 0 gmc_transconductor

* inputs and held outputs
vinp     inp   0    dc {vin_cm}      ac 0.5
vinn     inn   0    dc {vin_cm}      ac -0.5
voutp    outp  0    dc {vcm+swing}   ac 0
voutn    outn  0    dc {vcm-swing}   ac 0

.control
* headroom with the outputs apart, both ways round
op
show m : id vds vdsat
alterparam swing = -0.05
reset
op
show m : id vds vdsat

* supply current and Gm at the common mode
alterparam swing = 0
reset
op
let idd_ua = -1e6*i(vdd)
print idd_ua
ac lin 1 1k 1k
let gm_us = 1e6*real((i(voutp) - i(voutn))/2)
print gm_us

* differential output resistance of one node
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter voutn acphase = 180
ac lin 1 1k 1k
let rout_mohm = 1e-6*0.5/abs(real((i(voutp) - i(voutn))/2))
print rout_mohm
.endc

.end
