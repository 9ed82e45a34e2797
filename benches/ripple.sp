jalstim balance charge under ripple on the core rail
* Four frames at +40 mV for each current (200 uA, then 1 mA): bal_en low and
* high without ripple, then bal_en low and high with 50 mVpp 20 MHz square
* ripple on VDD from tick 0 to the end of phase 1.
.param vcm=1.75 trst=22u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_s 0 {vdd}
vrip2 vdd_s vdd_2 pulse(0 0.05 2024u 1n 1n 24n 50n 2340)
vrip3 vdd_2 vdd_3 pulse(0 0.05 3024u 1n 1n 24n 50n 2340)
vrip6 vdd_3 vdd_6 pulse(0 0.05 6024u 1n 1n 24n 50n 2340)
vrip7 vdd_6 vdd_7 pulse(0 0.05 7024u 1n 1n 24n 50n 2340)
* Centre each burst on the rail: -25 mV while the burst lasts.
vmid2 vdd_7 vdd_8 pulse(0 -0.025 2023.999u 1n 1n 117u 1 1)
vmid3 vdd_8 vdd_9 pulse(0 -0.025 3023.999u 1n 1n 117u 1 1)
vmid6 vdd_9 vdd_10 pulse(0 -0.025 6023.999u 1n 1n 117u 1 1)
vmid7 vdd_10 vdd_r pulse(0 -0.025 7023.999u 1n 1n 117u 1 1)
iiref vddh_n iref_n pwl(0 2u 3225u 2u 3225.1u 10u)
vbal balen 0 pwl(0 0 525u 0 525.01u {vdd} 1525u {vdd} 1525.01u 0 2525u 0 2525.01u {vdd}
+ 3525u {vdd} 3525.01u 0 4525u 0 4525.01u {vdd} 5525u {vdd} 5525.01u 0 6525u 0 6525.01u {vdd})
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0 1225u 0 1225.1u 1 1925u 1
+ 1925.1u 0 2225u 0 2225.1u 1 2925u 1 2925.1u 0 3225u 0 3225.1u 1 3925u 1 3925.1u 0 4225u 0
+ 4225.1u 1 4925u 1 4925.1u 0 5225u 0 5225.1u 1 5925u 1 5925.1u 0 6225u 0 6225.1u 1 6925u 1
+ 6925.1u 0)
vdv dv_node 0 0.04

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
tran 100n 7.23m
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
.endc
.end
