jalstim balance charge under ripple on the core rail
* Two frames of one case at the stimulation current 100 iref, with bal_en and
* the preset difference held for the whole run. The first frame settles the
* copier without ripple. The second is the measured one, and when rstart falls
* inside it the rail carries rcycles periods of 50 mVpp 20 MHz square ripple
* from there. jalstim/ripple.py sets the case and the window, and leaves
* rstart at 1 s for the run without ripple.
.param vcm=1.75 trst=2u tframe=25u iref=2u balance=1 difference=0.04 rstart=1 rcycles=1

vsup_src vddh_s 0 {vddh}
vdd_src vdd_s 0 {vdd}
* 20 MHz burst, centred on the rail by a -25 mV step while it lasts
vrip vdd_s vdd_1 pulse(0 0.05 {rstart} 1n 1n 24n 50n {rcycles})
vmid vdd_1 vdd_r pulse(0 -0.025 {rstart} 1n 1n {rcycles*50n} 1 1)
iiref vddh_n iref_n dc {iref}
vbal balen 0 {balance*vdd}
vrstn rstn 0 {vdd}
vpre pre_ctl 0 pwl(0 1 20u 1 20.1u 0 225u 0 225.1u 1 925u 1 925.1u 0)
vdv dv_node 0 {difference}

.include benches/fixture.spice
.include benches/sequencer.spice

* The quiet run must step at most 1 us. With 5 us steps the balance charge of a
* quiet frame came out 0.1% higher, more than the ripple moves it.
.control
save v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
tran 100n 1200u 0 1u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(el) v(elcom) v(ncap) i(vel) v(ph1_a) v(ph2_a) v(smp_a) v(inj_a) v(vdd_ip)
.endc
.end
