jalstim charge outside the phases at power-up and in a core rail dip
* VDDH rises first and VDD 50 us later. In frame 0 VDD drops to 0 for 20 us
* during phase 1, and two more frames show how much of the unbalanced charge
* the balance removes.
.param vcm=1.75 trst=72u tframe=95u

vsup_src vddh_s 0 pwl(0 0 10u {vddh})
vdd_src vdd_r 0 pwl(0 0 50u 0 60u {vdd} 145u {vdd} 145.1u 0 165u 0 165.1u {vdd})
iiref vddh_n iref_n dc 10u
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0)
vdv dv_node 0 0

.include benches/fixture.spice
.include benches/sequencer.spice

* The supplies come up before the first frame, so the edges up to its guard
* are guarded too.
vguard_up guard_up 0 pwl(0 1 4.98u 0 5u 1 9.98u 0 10u 1 14.98u 0 15u 1 19.98u 0 20u 1 24.98u 0 25u 1 29.98u 0 30u 1
+ 34.98u 0 35u 1 39.98u 0 40u 1 44.98u 0 45u 1 49.98u 0 50u 1 54.98u 0 55u 1 59.98u 0 60u 1
+ 64.98u 0 65u 1 69.98u 0 70u 1 74.98u 0 75u 1 79.98u 0 80u 1)
rguard_up guard_up 0 1k

* The charge outside the phases is read from the switch tails after each
* phase, which the shared guard alone samples too coarsely (0.070 nC at
* ff_hot, where a run with 100 ns steps gives 0.040 nC), so the deck guards
* every edge of ticks 99 to 17.
.include benches/frame_guard.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
tran 100n 2.27m 0 1u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
.endc
.end
