jalstim residual after a controller reset in phase 1
* 1 mA from zero offset with the balance on. rst_n falls in phase 1 of frame 1
* and stays low until the frame has stopped. It is released so that the next
* frame starts on the 1 ms grid of the others, at 2025 us. In phase 1 of that
* frame rst_n falls again, for 17 us. The residual is read two frames after each.
.param vcm=1.75 trst=2u tframe=25u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vrstn rstn 0 pwl(0 {vdd} 1110u {vdd} 1110.01u 0 1998u 0 1998.01u {vdd}
+ 2110u {vdd} 2110.01u 0 2127u 0 2127.01u {vdd})
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0)
vdv dv_node 0 0

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(rstn)
tran 100n 4.22m 0 1u
set wr_singlescale
set wr_vecnames
wrdata reset.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(rstn)
.endc
.end
