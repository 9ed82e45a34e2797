jalstim balance current droop over the hold
* Two frames at each of -18, -20 and -100 mV in the frame's own order with
* injection in phase 2, 1 mA. The first frame of each pair follows power-up or
* another case, so only the second is measured. -18 mV lies just outside the
* dead zone and gives the smallest balance current.
.param vcm=1.75 trst=2u tframe=25u
* Gear integration, because the trapezoidal rule rings on the probe currents
* from one time step to the next.
.option method=gear

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0 1225u 0 1225.1u 1 1925u 1
+ 1925.1u 0 2225u 0 2225.1u 1 2925u 1 2925.1u 0 3225u 0 3225.1u 1 3925u 1 3925.1u 0 4225u 0
+ 4225.1u 1 4925u 1 4925.1u 0)
vdv dv_node 0 pwl(0 -0.018 1224.9u -0.018 1225u -0.02 3224.9u -0.02 3225u -0.1)

.include benches/fixture.spice
.include benches/sequencer.spice

* The droop is read from single microseconds of the probe currents, and these
* move with the guard and the time step by about a tenth of a point (0.87%
* with the shared guard alone and 0.90% with a guard at every edge at tt,
* 1.03% with 100 ns steps), so the deck guards every edge of ticks 99 to 17.
.include benches/frame_guard.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) i(v.xdut.vprobe_iabs) i(v.xdut.vprobe_bal)
tran 100n 5.23m 0 1u
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) i(v.xdut.vprobe_iabs) i(v.xdut.vprobe_bal)
.endc
.end
