jalstim balance charge under ripple on the core rail
* One group of six frames at the stimulation current 100 iref: bal_en low at
* +40 mV, bal_en high at +40 mV and at -40 mV without ripple, then the same
* three frames with 50 mVpp 20 MHz square ripple on VDD from tick 0 to the end
* of the injecting phase. The bal_en low frame carries ripple through both
* phases only, since it samples nothing that is used, and is the reference for
* either sign. jalstim/ripple.py runs each group as a run of its own.
.param vcm=1.75 trst=2u tframe=25u iref=2u

vsup_src vddh_s 0 {vddh}
vdd_src vdd_s 0 {vdd}
* 20 MHz bursts, each centred on the rail by a -25 mV step while it lasts
vrip3 vdd_s vdd_1 pulse(0 0.05 3064u 1n 1n 24n 50n 2340)
vrip4 vdd_1 vdd_2 pulse(0 0.05 4024u 1n 1n 24n 50n 1940)
vrip5 vdd_2 vdd_3 pulse(0 0.05 5024u 1n 1n 24n 50n 3140)
vmid3 vdd_3 vdd_m1 pulse(0 -0.025 3064u 1n 1n 117u 1 1)
vmid4 vdd_m1 vdd_m2 pulse(0 -0.025 4024u 1n 1n 97u 1 1)
vmid5 vdd_m2 vdd_r pulse(0 -0.025 5024u 1n 1n 157u 1 1)
iiref vddh_n iref_n dc {iref}
vbal balen 0 pwl(0 0 525u 0 525.01u {vdd} 2525u {vdd} 2525.01u 0 3525u 0 3525.01u {vdd})
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0 1225u 0 1225.1u 1 1925u 1
+ 1925.1u 0 2225u 0 2225.1u 1 2925u 1 2925.1u 0 3225u 0 3225.1u 1 3925u 1 3925.1u 0 4225u 0 4225.1u
+ 1 4925u 1 4925.1u 0)
vdv dv_node 0 pwl(0 0.04 1224.9u 0.04 1225u -0.04 2224.9u -0.04 2225u 0.04 4224.9u 0.04 4225u -0.04)

.include benches/fixture.spice
.include benches/sequencer.spice

.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
tran 100n 5200u 0 5u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
.endc
.end
