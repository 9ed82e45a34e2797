jalstim phase charge at zero offset
.param istim=1m vcm=1.75 trst=2u tframe=25u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc {istim/100}
vbal balen 0 {vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0)
vdv dv_node 0 0

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a)
tran 100n 0.23m 0 1u
set wr_singlescale
set wr_vecnames
wrdata stim.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a)
.endc
.end
