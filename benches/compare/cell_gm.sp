* cell_gm.sp   Gm of the drawn transconductor into a floating capacitor
* ============================================================================
* The outputs are held at the common mode through 1 GH, which is a short at
* DC and open at 1 MHz, so the cell drives only cfloat there. With
* v_diff = Gm v_in / (j w C), Gm = -w C imag(v_diff), and a swapped sense
* gives a negative Gm.

.include ../../netlist/gmc_transconductor.spice

.param vcm=1.05 ibias=6u cfloat=10p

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

* inputs, floating capacitor and output hold
vinp     inp   0    dc {vcm}  ac 0.5
vinn     inn   0    dc {vcm}  ac -0.5
cf       outp  outn {cfloat}
lhp      outp  hp   1g
lhn      outn  hn   1g
vhp      hp    0    {vcm}
vhn      hn    0    {vcm}

.control
op
let vsource_v = (v(xdut.s1) + v(xdut.s2))/2
print vsource_v
ac lin 1 1meg 1meg
let cell_gm_us = -1e6*2*pi*1e6*10e-12*imag(v(outp) - v(outn))
print cell_gm_us
.endc

.end
