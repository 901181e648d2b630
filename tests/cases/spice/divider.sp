* ============================================================================
* divider.sp   resistor divider with an RC step
* ============================================================================

vin  in  0    pwl(0 0 1u 0 1.001u {vdd})
r1   in  mid  1k
r2   mid 0    1k
c1   mid 0    1n

.tran 10n 20u

.control
run
let gain = 2.0
print gain
meas tran vmid find v(mid) at=15u
.endc
