jalstim balance transconductance at one electrode common mode
* Frames at 200 uA then 1 mA, with bal_en high at +25, +50, -25 and -50 mV.
* The preset sets each frame's difference during the idle ticks of the frame
* before.
.param vcm=1.75 trst=2u tframe=25u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n pwl(0 2u 3225u 2u 3225.1u 10u)
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0 1225u 0 1225.1u 1 1925u 1
+ 1925.1u 0 2225u 0 2225.1u 1 2925u 1 2925.1u 0 3225u 0 3225.1u 1 3925u 1 3925.1u 0 4225u 0
+ 4225.1u 1 4925u 1 4925.1u 0 5225u 0 5225.1u 1 5925u 1 5925.1u 0 6225u 0 6225.1u 1 6925u 1
+ 6925.1u 0)
vdv dv_node 0 pwl(0 0.025 224.9u 0.025 225u 0.05 1224.9u 0.05 1225u -0.025 2224.9u -0.025
+ 2225u -0.05 3224.9u -0.05 3225u 0.025 4224.9u 0.025 4225u 0.05 5224.9u 0.05 5225u -0.025
+ 6224.9u -0.025 6225u -0.05)

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a)
tran 100n 7.23m 0 1u
set wr_singlescale
set wr_vecnames
wrdata gm.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a)
.endc
.end
