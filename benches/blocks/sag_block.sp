vddok and lsup block bench: supply monitor trips against the shifters' lowest working VDD

* SUPPLIES
* The corner's VDDH and the two ends of its range each feed a supply monitor
* and a shifter of their own. VDD rises slowly through the rising trip, holds,
* and falls slowly through the falling trip and the shifters' failure.
.param rate=1.5e3
.param vlow=0.8 vend=0.4
.param trise=40u
.param ttop={trise + (vdd - vlow)/rate}
.param tfall={ttop + 40u}
.param tend={tfall + (vdd - vend)/rate}

vvddh vddh 0 pwl(0 0 20u {vddh})
vvddh45 vddh45 0 pwl(0 0 20u 4.5)
vvddh55 vddh55 0 pwl(0 0 20u 5.5)
vvdd vdd 0 pwl(0 0 25u 0 {trise} {vlow} {ttop} {vdd} {tfall} {vdd} {tend} {vend})

* CONTROLLER OUTPUT
* IN toggles every 2.5 us from the start of the fall, through kit buffers on VDD.
vclock clock 0 pulse(0 1 {tfall} 5n 5n 2.495u 5u)
bdrive drive 0 v = v(clock)*v(vdd)
rdrive drive ina 1k
xbuf  ina 0 0 vdd vdd in   sky130_fd_sc_hd__buf_2
xbuf45 ina 0 0 vdd vdd in45 sky130_fd_sc_hd__buf_2
xbuf55 ina 0 0 vdd vdd in55 sky130_fd_sc_hd__buf_2

* SHIFTERS UNDER TEST
* OFF is held low, so that the latch itself is measured.
vhold hold 0 0
rhold hold offlow 1k
xls   in   out   outb   offlow vdd vddh   0 lsup
xls45 in45 out45 outb45 offlow vdd vddh45 0 lsup
xls55 in55 out55 outb55 offlow vdd vddh55 0 lsup
cout     out    0 3p
coutb    outb   0 3p
cout45   out45  0 3p
coutb45  outb45 0 3p
cout55   out55  0 3p
coutb55  outb55 0 3p

* SUPPLY MONITORS
xok   vdd off   ok   vddh   0 vddok
xok45 vdd off45 ok45 vddh45 0 vddok
xok55 vdd off55 ok55 vddh55 0 vddok

* OK LOADS
* 10 fF of wire and one minimum core inverter of the controller on each OK
cok   ok   0 10f
cok45 ok45 0 10f
cok55 ok55 0 10f
xokn   okb   ok   0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp   okb   ok   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn45 okb45 ok45 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp45 okb45 ok45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn55 okb55 ok55 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp55 okb55 ok55 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OK PROBES
* Each OK as a fraction of VDD, and the highest OK while its OFF is high
bokrel   okrel   0 v = v(ok)/max(v(vdd), 0.2)
bokrel45 okrel45 0 v = v(ok45)/max(v(vdd), 0.2)
bokrel55 okrel55 0 v = v(ok55)/max(v(vdd), 0.2)
bokoff okoff 0 v = max(v(off) > {vddh/2} ? v(ok) : 0, max(v(off45) > 2.25 ? v(ok45) : 0, v(off55) > 2.75 ? v(ok55) : 0))

* OFF LOADS
* The OFF pins of the eight shifters of the top level on each monitor
xla1 0 la1 lab1 off vdd vddh 0 lsup
xla2 0 la2 lab2 off vdd vddh 0 lsup
xla3 0 la3 lab3 off vdd vddh 0 lsup
xla4 0 la4 lab4 off vdd vddh 0 lsup
xla5 0 la5 lab5 off vdd vddh 0 lsup
xla6 0 la6 lab6 off vdd vddh 0 lsup
xla7 0 la7 lab7 off vdd vddh 0 lsup
xla8 0 la8 lab8 off vdd vddh 0 lsup
xlb1 0 lb1 lbb1 off45 vdd vddh45 0 lsup
xlb2 0 lb2 lbb2 off45 vdd vddh45 0 lsup
xlb3 0 lb3 lbb3 off45 vdd vddh45 0 lsup
xlb4 0 lb4 lbb4 off45 vdd vddh45 0 lsup
xlb5 0 lb5 lbb5 off45 vdd vddh45 0 lsup
xlb6 0 lb6 lbb6 off45 vdd vddh45 0 lsup
xlb7 0 lb7 lbb7 off45 vdd vddh45 0 lsup
xlb8 0 lb8 lbb8 off45 vdd vddh45 0 lsup
xlc1 0 lc1 lcb1 off55 vdd vddh55 0 lsup
xlc2 0 lc2 lcb2 off55 vdd vddh55 0 lsup
xlc3 0 lc3 lcb3 off55 vdd vddh55 0 lsup
xlc4 0 lc4 lcb4 off55 vdd vddh55 0 lsup
xlc5 0 lc5 lcb5 off55 vdd vddh55 0 lsup
xlc6 0 lc6 lcb6 off55 vdd vddh55 0 lsup
xlc7 0 lc7 lcb7 off55 vdd vddh55 0 lsup
xlc8 0 lc8 lcb8 off55 vdd vddh55 0 lsup

.save v(vddsag) v(offsag) v(oksag) v(okrelsag) v(outsag) v(outbsag) v(vdd) v(ok) v(ok45) v(ok55) v(okrel) v(okrel45) v(okrel55) v(okoff) v(in) v(out) v(outb) v(out45) v(outb45) v(out55) v(outb55) v(off) v(off45) v(off55)
.tran 20n {tend} 0 200n

* TRIPS
* The rising trip is the first fall of OFF after power-up, the falling trip
* the first rise of OFF once VDD starts to fall.
.meas tran rise_trip_v find v(vdd) when v(off)={vddh/2} fall=1
.meas tran fall_trip_v find v(vdd) when v(off)={vddh/2} rise=1 td={ttop}
.meas tran rise_trip_45_v find v(vdd) when v(off45)=2.25 fall=1
.meas tran fall_trip_45_v find v(vdd) when v(off45)=2.25 rise=1 td={ttop}
.meas tran rise_trip_55_v find v(vdd) when v(off55)=2.75 fall=1
.meas tran fall_trip_55_v find v(vdd) when v(off55)=2.75 rise=1 td={ttop}
.meas tran trip_vddh_shift_mv param='1000*(fall_trip_55_v - fall_trip_45_v)'
.meas tran hysteresis_mv param='1000*(rise_trip_v - fall_trip_v)'

* RIPPLE HEADROOM
* Room between the rising trip and the trough of 50 mVpp ripple on 1.62 V
.meas tran ripple_headroom_mv param='1000*(1.595 - max(rise_trip_v, max(rise_trip_45_v, rise_trip_55_v)))'

* WARNING
* OK rises and falls at half of VDD, once each way. Its falling level must
* clear the falling trip by the distance that VDD falls in one pulse, and its
* rising level must clear the ripple trough.
.meas tran warn_rise_v find v(vdd) when v(okrel)=0.5 rise=1 td={trise}
.meas tran warn_fall_v find v(vdd) when v(okrel)=0.5 fall=1 td={ttop}
.meas tran warn_rise_45_v find v(vdd) when v(okrel45)=0.5 rise=1 td={trise}
.meas tran warn_fall_45_v find v(vdd) when v(okrel45)=0.5 fall=1 td={ttop}
.meas tran warn_rise_55_v find v(vdd) when v(okrel55)=0.5 rise=1 td={trise}
.meas tran warn_fall_55_v find v(vdd) when v(okrel55)=0.5 fall=1 td={ttop}
.meas tran warn_vddh_shift_mv param='1000*(warn_fall_55_v - warn_fall_45_v)'
.meas tran warn_hysteresis_mv param='1000*(warn_rise_v - warn_fall_v)'
.meas tran warn_margin_mv param='1000*(warn_fall_v - fall_trip_v)'
.meas tran warn_margin_45_mv param='1000*(warn_fall_45_v - fall_trip_45_v)'
.meas tran warn_margin_55_mv param='1000*(warn_fall_55_v - fall_trip_55_v)'
.meas tran warn_margin_worst_mv param='min(warn_margin_mv, min(warn_margin_45_mv, warn_margin_55_mv))'
.meas tran warn_headroom_mv param='1000*(1.595 - max(warn_rise_v, max(warn_rise_45_v, warn_rise_55_v)))'

* The first and the last edge of OK each way are the same edge when OK
* moves once.
.meas tran t_ok_rise_first when v(okrel)=0.5 rise=1 td={trise}
.meas tran t_ok_rise_last when v(okrel)=0.5 rise=last
.meas tran t_ok_fall_first when v(okrel)=0.5 fall=1 td={trise}
.meas tran t_ok_fall_last when v(okrel)=0.5 fall=last
.meas tran t_ok45_rise_first when v(okrel45)=0.5 rise=1 td={trise}
.meas tran t_ok45_rise_last when v(okrel45)=0.5 rise=last
.meas tran t_ok45_fall_first when v(okrel45)=0.5 fall=1 td={trise}
.meas tran t_ok45_fall_last when v(okrel45)=0.5 fall=last
.meas tran t_ok55_rise_first when v(okrel55)=0.5 rise=1 td={trise}
.meas tran t_ok55_rise_last when v(okrel55)=0.5 rise=last
.meas tran t_ok55_fall_first when v(okrel55)=0.5 fall=1 td={trise}
.meas tran t_ok55_fall_last when v(okrel55)=0.5 fall=last
.meas tran ok_extra_edges_us param='1e6*(t_ok_rise_last - t_ok_rise_first + t_ok_fall_last - t_ok_fall_first + t_ok45_rise_last - t_ok45_rise_first + t_ok45_fall_last - t_ok45_fall_first + t_ok55_rise_last - t_ok55_rise_first + t_ok55_fall_last - t_ok55_fall_first)'
.meas tran ok_while_off_max_v max v(okoff)

* SHIFTERS
* The last edge of each output on the fall. The highest of the four VDDs is
* the lowest at which a shifter still follows both edges of its input.
.meas tran vdd_out_rise find v(vdd) when v(out)={vddh/2} rise=last
.meas tran vdd_out_fall find v(vdd) when v(out)={vddh/2} fall=last
.meas tran vdd_outb_rise find v(vdd) when v(outb)={vddh/2} rise=last
.meas tran vdd_outb_fall find v(vdd) when v(outb)={vddh/2} fall=last
.meas tran vdd_out45_rise find v(vdd) when v(out45)=2.25 rise=last
.meas tran vdd_out45_fall find v(vdd) when v(out45)=2.25 fall=last
.meas tran vdd_outb45_rise find v(vdd) when v(outb45)=2.25 rise=last
.meas tran vdd_outb45_fall find v(vdd) when v(outb45)=2.25 fall=last
.meas tran vdd_out55_rise find v(vdd) when v(out55)=2.75 rise=last
.meas tran vdd_out55_fall find v(vdd) when v(out55)=2.75 fall=last
.meas tran vdd_outb55_rise find v(vdd) when v(outb55)=2.75 rise=last
.meas tran vdd_outb55_fall find v(vdd) when v(outb55)=2.75 fall=last
.meas tran shifter_min_vdd_v param='max(max(vdd_out_rise, vdd_out_fall), max(vdd_outb_rise, vdd_outb_fall))'
.meas tran shifter_min_45_v param='max(max(vdd_out45_rise, vdd_out45_fall), max(vdd_outb45_rise, vdd_outb45_fall))'
.meas tran shifter_min_55_v param='max(max(vdd_out55_rise, vdd_out55_fall), max(vdd_outb55_rise, vdd_outb55_fall))'

* SAG OF THE CORE RAIL
* A second core rail falls to 0.88 V in 40 us while IN is high, stays there
* for 420 us as IN falls, and recovers. OFF of its own monitor must rise on the
* way down and hold OUT low, and OK must fall before OFF rises.
.param tsag=300u
vvddsag vddsag 0 pwl(0 0 25u 0 40u {vdd} {tsag} {vdd} {tsag+40u} 0.88 {tsag+460u} 0.88 {tsag+500u} {vdd})
vsagclock sagclock 0 pwl(0 0 {tsag-10u} 0 {tsag-9.99u} 1 {tsag+45u} 1 {tsag+45.01u} 0)
bsagdrive sagdrive 0 v = v(sagclock)*v(vddsag)
rsagdrive sagdrive insaga 1k
xbufsag insaga 0 0 vddsag vddsag insag sky130_fd_sc_hd__buf_2
xoksag vddsag offsag oksag vddh 0 vddok
coksag oksag 0 10f
bokrelsag okrelsag 0 v = v(oksag)/max(v(vddsag), 0.2)
xlssag insag outsag outbsag offsag vddsag vddh 0 lsup
coutsag  outsag  0 3p
coutbsag outbsag 0 3p
xld1 0 ld1 ldb1 offsag vddsag vddh 0 lsup
xld2 0 ld2 ldb2 offsag vddsag vddh 0 lsup
xld3 0 ld3 ldb3 offsag vddsag vddh 0 lsup
xld4 0 ld4 ldb4 offsag vddsag vddh 0 lsup
xld5 0 ld5 ldb5 offsag vddsag vddh 0 lsup
xld6 0 ld6 ldb6 offsag vddsag vddh 0 lsup
xld7 0 ld7 ldb7 offsag vddsag vddh 0 lsup

.meas tran sag_off_vdd_v find v(vddsag) when v(offsag)={vddh/2} rise=1 td={tsag}
.meas tran sag_off_us trig at={tsag} targ v(offsag) val={vddh/2} rise=1 td={tsag}
.meas tran sag_out_max_v max v(outsag) from={tsag+60u} to={tsag+450u}
.meas tran sag_outb_min_v min v(outbsag) from={tsag+60u} to={tsag+450u}
.meas tran sag_release_vdd_v find v(vddsag) when v(offsag)={vddh/2} fall=1 td={tsag+460u}
.meas tran sag_ok_vdd_v find v(vddsag) when v(okrelsag)=0.5 fall=1 td={tsag}
.meas tran sag_ok_us trig at={tsag} targ v(okrelsag) val=0.5 fall=1 td={tsag}
.meas tran sag_ok_lead_us param='1e6*(sag_off_us - sag_ok_us)'
.meas tran sag_ok_max_v max v(oksag) from={tsag+60u} to={tsag+450u}

* MARGIN
* Falling trip over the shifters' lowest working VDD, each at one VDDH, so
* the worst of the three is the margin of the pair.
.meas tran margin_mv param='1000*(fall_trip_v - shifter_min_vdd_v)'
.meas tran margin_45_mv param='1000*(fall_trip_45_v - shifter_min_45_v)'
.meas tran margin_55_mv param='1000*(fall_trip_55_v - shifter_min_55_v)'
.meas tran margin_worst_mv param='min(margin_mv, min(margin_45_mv, margin_55_mv))'

.end
