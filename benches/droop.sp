jalstim balance current droop over the hold
* Two frames in the frame's own order with injection in phase 2, at -20 mV
* and -100 mV, 1 mA.
.param vcm=1.75 trst=22u
* Gear integration, because the trapezoidal rule rings on the probe currents
* from one time step to the next.
.option method=gear

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0)
vdv dv_node 0 pwl(0 -0.02 224.9u -0.02 225u -0.1)

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) i(v.xdut.vprobe_iabs) i(v.xdut.vprobe_bal)
tran 100n 1.23m
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) i(v.xdut.vprobe_iabs) i(v.xdut.vprobe_bal)
.endc
.end
