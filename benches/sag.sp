jalstim electrode charge while the core rail sags
* 1 mA from zero offset with the balance on. After frame 0, VDD falls at
* 1.5 mV/us to 1.5 V, reached 45 us into phase 1 of frame 1, and holds there.
* It then steps down at the same rate to 1.3, 1.17, 1.0 and 0.8 V, each reached
* at the same point of the next frame and held until the next step, while the
* controller keeps clocking. 100 us after the last level it recovers at
* 1.5 mV/us, and the residual is read two whole frames after it is back.
.param vcm=1.75 trst=2u tframe=25u
.param slope=1.5e3

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 pwl(0 {vdd} {1110u-(vdd-1.5)/slope} {vdd} 1110u 1.5
+ {2110u-0.2/slope} 1.5 2110u 1.3 {3110u-0.13/slope} 1.3 3110u 1.17
+ {4110u-0.17/slope} 1.17 4110u 1.0 {5110u-0.2/slope} 1.0 5110u 0.8
+ 5210u 0.8 {5210u+(vdd-0.8)/slope} {vdd})
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0)
vdv dv_node 0 0

.include benches/fixture.spice
.include benches/sequencer.spice

* Every clock edge is guarded, because the monitor can switch at any time and
* the frames start again off the 1 ms grid.
vguard_all guard_all 0 pwl(0 1 4.98u 0 5u 1) r=0
rguard_all guard_all 0 1k

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip) v(xdut.off) v(vdd_ok)
tran 100n 7.92m 0 1u
set wr_singlescale
set wr_vecnames
wrdata sag.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip) v(xdut.off) v(vdd_ok)
.endc
.end
