* device_gm.sp   gm of one nfet and one pfet at a set bias
* ============================================================================
* Each gate is servoed by a high-gain source until the device carries its
* current with the drain held near the set VDS.

.param w_nfet=8 l_nfet=4 id_nfet=6u vds_nfet=0.8
.param w_pfet=6 l_pfet=2 id_pfet=6u vsd_pfet=0.3

* nfet
ibn   0     dn    {id_nfet}
vrn   rn    0     {vds_nfet}
egn   gn    0     dn    rn    1000
xmn   dn    gn    0     0     sky130_fd_pr__nfet_01v8  w={w_nfet} l={l_nfet}

* pfet
vdd   vdd   0     {vdd}
ibp   dp    0     {id_pfet}
vrp   rp    0     {vdd-vsd_pfet}
egp   gp    0     dp    rp    1000
xmp   dp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8  w={w_pfet} l={l_pfet}

.control
op
let gm_nfet_us = 1e6*@m.xmn.msky130_fd_pr__nfet_01v8[gm]
let gm_pfet_us = 1e6*@m.xmp.msky130_fd_pr__pfet_01v8[gm]
let vds_nfet_v = v(dn)
let vsd_pfet_v = v(vdd) - v(dp)
print gm_nfet_us gm_pfet_us vds_nfet_v vsd_pfet_v
.endc

.end
