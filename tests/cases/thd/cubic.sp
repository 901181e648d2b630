* ============================================================================
* cubic.sp   cubic source driven by a 100 kHz sine
* ============================================================================

* Powers are written as products because ngspice-45 evaluates v(in)^3 as |v(in)|^3
vin    in    0     sin(0 0.1 100k)
bcore  core  0     v = 0.6 + v(in) + 0.06*v(in)*v(in) + 4*v(in)*v(in)*v(in)
rp     core  outp  1k
cp     outp  0     100p
vref   outn  0     0.6

.control
tran 20n 30u 0 20n
let vd = v(outp) - v(outn)
set nfreqs = 6
fourier 100k vd
linearize vd
wrdata tran.txt vd
.endc
.end
