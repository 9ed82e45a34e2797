jalstim dead-zone thresholds from a slow ramp
* The engine is held enabled after one CDS reset, and the electrode difference
* ramps from 0 to +30 mV and then to -30 mV.
.param vcm=1.75

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vpre pre_ctl 0 1
vdv dv_node 0 pwl(0 0 20u 0 320u 0.03 920u -0.03)

* CONTROLLER LEVELS
ven   en_a   0 pwl(0 0 5u 0 5.002u {vdd})
vkeep keep_a 0 pwl(0 0 2u 0 2.002u {vdd})
vrst  rst_a  0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
vcmp  cmp_a  0 pwl(0 0 15u 0 15.002u {vdd})
vsmp  smp_a  0 0
vph1  ph1_a  0 0
vph2  ph2_a  0 0
vinj  inj_a  0 0

.include benches/fixture.spice

.control
save v(el) v(elcom) v(up) v(dn) v(vdd_ip) v(cmp_a)
tran 100n 930u
set wr_singlescale
set wr_vecnames
wrdata deadzone.dat v(el) v(elcom) v(up) v(dn) v(vdd_ip) v(cmp_a)
.endc
.end
