* startup.sp   core current after a fast or a slow supply ramp
* ============================================================================
* Case 0 ramps the supply over 1 us and case 1 over 1 ms, from every node at
* 0 V (uic). Case 2 starts in the dead state itself: the supply is up within
* 1 ns and the core's PMOS gate pd is held at it, which leakage at 125 C
* cannot lift out alone. The current is read at 1.019 ms. The step is held
* to 100 ns, because longer steps at the 1 us ramp let ngspice leap to a
* state with vbn above the supply.

.include ../netlist/gmc_bias.spice

.param case=0
.param tramp={ternary_fcn(case == 0, 1u, ternary_fcn(case == 1, 1m, 1n))}
.param dead={ternary_fcn(case == 2, 1, 0)}

* ramped supply and cell under test
vdd      vdd   0    pwl(0 0 {tramp} {vdd})
.ic v(xdut.pd)={dead*vdd} v(vbn)=0
xdut     vbn   vbp  vdd   0     gmc_bias

* core current probe
eprobe   pd    0    vbn   0     1
xprobe   pd    vbn  0     0     sky130_fd_pr__nfet_01v8  w=3 l=2 m=2

.control
tran 1u 1.02m 0 100n uic
meas tran core_a find i(eprobe) at=1.019m
let core_ua = 1e6*abs(core_a)
print core_ua
.endc

.end
