vddok block bench: thresholds, warning, dip response and static current

* SUPPLIES
* VDDH comes up first, then a slow VDD ramp, a 20 us dip to 0 and a slow ramp down.
vvddh vddh 0 pwl(0 0 50u {vddh})
vvdd vdd 0 pwl(0 0 100u 0 300u {vdd} 450u {vdd} 451u 0 471u 0 472u {vdd} 600u {vdd} 800u 0)
vokh vddh okh 0
vokl vdd okl 0

* DEVICE UNDER TEST
xdut okl off ok okh 0 vddok

* LOAD
* OFF pins of the nine shifters
xload1 0 load1 load1b off vdd vddh 0 lsup
xload2 0 load2 load2b off vdd vddh 0 lsup
xload3 0 load3 load3b off vdd vddh 0 lsup
xload4 0 load4 load4b off vdd vddh 0 lsup
xload5 0 load5 load5b off vdd vddh 0 lsup
xload6 0 load6 load6b off vdd vddh 0 lsup
xload7 0 load7 load7b off vdd vddh 0 lsup
xload8 0 load8 load8b off vdd vddh 0 lsup
xload9 0 load9 load9b off vdd vddh 0 lsup

* OK LOAD
* 10 fF of wire and one minimum core inverter of the controller
cok ok 0 10f
xokn okb ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp okb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STEP UNDER THE TRIP
* A second monitor sees VDD step from 0 to 1.1 V in 100 ns and stay there.
* OFF may fall only until the reference settles under the new VDD, and OK
* must stay low.
vvddstep vddstep 0 pwl(0 0 100u 0 100.1u 1.1)
xstep vddstep offstep okstep vddh 0 vddok
cokstep okstep 0 10f
xsload1 0 sload1 sloadb1 offstep vddstep vddh 0 lsup
xsload2 0 sload2 sloadb2 offstep vddstep vddh 0 lsup
xsload3 0 sload3 sloadb3 offstep vddstep vddh 0 lsup
xsload4 0 sload4 sloadb4 offstep vddstep vddh 0 lsup
xsload5 0 sload5 sloadb5 offstep vddstep vddh 0 lsup
xsload6 0 sload6 sloadb6 offstep vddstep vddh 0 lsup
xsload7 0 sload7 sloadb7 offstep vddstep vddh 0 lsup
xsload8 0 sload8 sloadb8 offstep vddstep vddh 0 lsup
bsteplow steplow 0 v = v(offstep) < {vddh/2} ? 1 : 0
bstephigh stephigh 0 v = v(okstep) > max(v(vddstep)/2, 0.1) ? 1 : 0

* OK PROBES
* OK as a fraction of VDD, and OK while OFF is high
bokrel okrel 0 v = v(ok)/max(v(vdd), 0.2)
bokoff okoff 0 v = v(off) > {vddh/2} ? v(ok) : 0

.save v(vdd) v(vddh) v(off) v(ok) i(vokh) i(vokl) v(offstep) v(steplow) v(stephigh) v(okrel) v(okoff)
.tran 100n 850u

* THRESHOLDS
.meas tran t_on when v(off)={vddh/2} fall=1
.meas tran vdd_on_v find v(vdd) when v(off)={vddh/2} fall=1
.meas tran t_off when v(off)={vddh/2} rise=1 td=600u
.meas tran vdd_off_v find v(vdd) when v(off)={vddh/2} rise=1 td=600u

* POWER-UP
* OFF must follow VDDH while VDD is still at 0.
.meas tran off_powerup_v find v(off) at=40u
.meas tran vddh_powerup_v find v(vddh) at=40u

* DIP RESPONSE
* From the start of the 1 us VDD fall, and from the start of its recovery
.meas tran t_dip trig at=450u targ v(off) val={vddh/2} rise=1 td=400u
.meas tran t_recover trig at=471u targ v(off) val={vddh/2} fall=1 td=460u
.meas tran off_response_us param='t_dip*1e6'
.meas tran off_release_us param='t_recover*1e6'

* STEP UNDER THE TRIP
.meas tran step_low_time integ v(steplow) from=99u to=850u
.meas tran step_off_low_us param='step_low_time*1e6'
.meas tran step_off_end_v find v(offstep) at=849u
.meas tran step_high_time integ v(stephigh) from=99u to=850u
.meas tran step_ok_high_us param='step_high_time*1e6'

* WARNING
.meas tran ok_rise_vdd_v find v(vdd) when v(okrel)=0.5 rise=1 td=100u
.meas tran ok_fall_vdd_v find v(vdd) when v(okrel)=0.5 fall=1 td=600u
.meas tran ok_while_off_max_v max v(okoff)

* OK AFTER THE DIP
* From the start of the recovery until OK rises
.meas tran t_ok_recover trig at=471u targ v(okrel) val=0.5 rise=1 td=471u
.meas tran ok_release_us param='t_ok_recover*1e6'

* STATIC CURRENT
.meas tran ivddh_up avg i(vokh) from=350u to=440u
.meas tran ivdd_up avg i(vokl) from=350u to=440u
.meas tran ivddh_down avg i(vokh) from=60u to=95u
.meas tran static_up_na param='1e9*(ivddh_up + ivdd_up)'
.meas tran static_down_na param='1e9*ivddh_down'

.end
