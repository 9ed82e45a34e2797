jalstim power of the balance path
* Frame 0 with the balance acting at +50 mV, frame 1 idle inside the dead zone.
.param vcm=1.75 trst=2u tframe=25u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0)
vdv dv_node 0 pwl(0 0.05 224.9u 0.05 225u 0)

.include benches/fixture.spice
.include benches/sequencer.spice

* The power includes the supply current of every edge, so the deck guards
* every edge of ticks 99 to 17.
.include benches/frame_guard.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdda_n) i(vsup_a) v(vdd_ip) i(vmeas_core) v(vddh_ip) i(vsup_h)
tran 100n 2.2m 0 1u
set wr_singlescale
set wr_vecnames
wrdata power.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdda_n) i(vsup_a) v(vdd_ip) i(vmeas_core) v(vddh_ip) i(vsup_h)
.endc
.end
