hbridge block bench: one biphasic frame at IREF 2 uA and 10 uA

.param vcm=1.75 tunit=50u

* SUPPLIES
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* FRAME CONTROLS
* Core-level controls through 1 kOhm, 10 ns edges. Keep low for ticks 3 to 15, phase 1 in ticks 4 to 8, phase 2 in ticks 10 to 14.
vkeep keepsrc 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 160u 0 160.01u {vdd})
vph1 ph1src 0 pwl(0 0 40u 0 40.01u {vdd} 90u {vdd} 90.01u 0)
vph2 ph2src 0 pwl(0 0 100u 0 100.01u {vdd} 150u {vdd} 150.01u 0)
rkeep keepsrc keep 1k
rph1 ph1src ph1 1k
rph2 ph2src ph2 1k

xok vdd off ok vddh 0 vddok

* CHANNEL A, IREF 2 uA
ireflo vddh irefa dc 2u
rreflo vddh irefa 10g
xshkeepa keep keepa keepba off vdd vddh 0 lsup
xshph1a ph1 p1a p1ba off vdd vddh 0 lsup
xshph2a ph2 p2a p2ba off vdd vddh 0 lsup
xduta ela elcoma snka irefa vcasna p1a p1ba p2a p2ba keepa keepba vcma vddh vddh 0 hbridge
cholda vcasna 0 0.3p ; gate of the hold block's balance cascode, 200 um^2 in saturation
vcmsa vcmsrca 0 {vcm}
rvcma vcmsrca vcma 1k
vama ela era 0
rela era eca 2k
cela eca elcoma 100n
rleaka eca elcoma 10meg ; sets the initial capacitor voltage against junction leakage

* CHANNEL B, IREF 10 uA
irefhi vddh irefb dc 10u
rrefhi vddh irefb 10g
xshkeepb keep keepb keepbb off vdd vddh 0 lsup
xshph1b ph1 p1b p1bb off vdd vddh 0 lsup
xshph2b ph2 p2b p2bb off vdd vddh 0 lsup
xdutb elb elcomb snkb irefb vcasnb p1b p1bb p2b p2bb keepb keepbb vcmb vddh vddh 0 hbridge
choldb vcasnb 0 0.3p ; as cholda
vcmsb vcmsrcb 0 {vcm}
rvcmb vcmsrcb vcmb 1k
vamb elb erb 0
relb erb ecb 2k
celb ecb elcomb 100n
rleakb ecb elcomb 10meg

* SINK COMPLIANCE
* Switches open, SNK ramped from 0 to VDDH.
vsnk snksrc 0 pwl(0 0 200u {vddh})
irefcl vddh irefc dc 2u
rrefcl vddh irefc 10g
vamc snksrc snkc 0
xdutc elc elcomc snkc irefc vcasnc 0 vddh 0 vddh 0 vddh vcmc vddh vddh 0 hbridge
irefch vddh irefd dc 10u
rrefch vddh irefd 10g
vamd snksrc snkd 0
xdutd eld elcomd snkd irefd vcasnd 0 vddh 0 vddh 0 vddh vcmd vddh vddh 0 hbridge
rvcmc vcmc 0 1k
rvcmd vcmd 0 1k
rleakc elc 0 1g
rleakd eld 0 1g
rleakcc elcomc 0 1g
rleakdd elcomd 0 1g

.save v(xdutc.xin) v(xdutd.xin) v(irefc) v(irefd) v(xdutc.xout) v(xdutd.xout) v(elcoma) v(elcomb) v(eca) v(ecb) v(ela) v(elb) v(snka) v(snkb) v(vcasna) v(vcasnb) v(snksrc) i(vama) i(vamb) i(vamc) i(vamd) v(vddh) v(off)
.tran 20n 200u

* PHASE CHARGE
.meas tran q1a integ i(vama) from=35u to=95u
.meas tran q2a integ i(vama) from=95u to=155u
.meas tran q1b integ i(vamb) from=35u to=95u
.meas tran q2b integ i(vamb) from=95u to=155u
.meas tran err_ph1_2ua_pct param='(-q1a/(200u*tunit) - 1)*100'
.meas tran err_ph2_2ua_pct param='(q2a/(200u*tunit) - 1)*100'
.meas tran err_ph1_10ua_pct param='(-q1b/(1m*tunit) - 1)*100'
.meas tran err_ph2_10ua_pct param='(q2b/(1m*tunit) - 1)*100'
.meas tran mismatch_2ua_nc param='(q2a + q1a)*1e9'
.meas tran mismatch_10ua_nc param='(q2b + q1b)*1e9'

* RESIDUAL
* Change of the capacitor voltage over the frame, since junction leakage into the 10 MOhm sets its start
.meas tran vcapa0 find v(eca) at=35u
.meas tran vcoma0 find v(elcoma) at=35u
.meas tran vcapb0 find v(ecb) at=35u
.meas tran vcomb0 find v(elcomb) at=35u
.meas tran vcapa find v(eca) at=195u
.meas tran vcoma find v(elcoma) at=195u
.meas tran vcapb find v(ecb) at=195u
.meas tran vcomb find v(elcomb) at=195u
.meas tran residual_2ua_nc param='100n*(vcapa - vcoma - vcapa0 + vcoma0)*1e9'
.meas tran residual_10ua_nc param='100n*(vcapb - vcomb - vcapb0 + vcomb0)*1e9'

* BIAS AND HEADROOM
.meas tran vcasn_2ua_v find v(vcasna) at=20u
.meas tran vcasn_10ua_v find v(vcasnb) at=20u

* VCASN DISTURBANCE
* The phase switches kick the IREF line through the sink, and VCASN follows
* for a few microseconds after each phase edge. Its generator runs at IREF/40,
* so the recovery is slowest at 2 uA.
.meas tran vcasn_max_2ua max v(vcasna) from=35u to=160u
.meas tran vcasn_min_2ua min v(vcasna) from=35u to=160u
.meas tran vcasn_max_10ua max v(vcasnb) from=35u to=160u
.meas tran vcasn_min_10ua min v(vcasnb) from=35u to=160u
.meas tran vcasn_swing_2ua_mv param='(vcasn_max_2ua - vcasn_min_2ua)*1e3'
.meas tran vcasn_swing_10ua_mv param='(vcasn_max_10ua - vcasn_min_10ua)*1e3'
.meas tran snk_ph1_10ua_v find v(snkb) at=85u
.meas tran snk_ph2_10ua_v find v(snkb) at=145u
.meas tran vcom_ph1 find v(elcomb) at=65u
.meas tran vel_ph1 find v(elb) at=65u
.meas tran vsnk_ph1 find v(snkb) at=65u
.meas tran src_drop_10ua_mv param='(vddh - vcom_ph1)*1e3'
.meas tran snk_drop_10ua_mv param='(vel_ph1 - vsnk_ph1)*1e3'

* KEEPER SETTLING
* One tick after keep rises
.meas tran velcom_keep find v(elcomb) at=170u
.meas tran keep_err_mv param='abs(velcom_keep - vcm)*1e3'

* SINK ACCURACY
.meas tran isnk_lo_1v1 find i(vamc) when v(snksrc)=1.1
.meas tran isnk_hi_1v1 find i(vamd) when v(snksrc)=1.1
.meas tran isnk_lo_4v find i(vamc) when v(snksrc)=4.0
.meas tran isnk_hi_4v find i(vamd) when v(snksrc)=4.0
.meas tran virefc find v(irefc) when v(snksrc)=1.1
.meas tran virefd find v(irefd) when v(snksrc)=1.1
.meas tran vxin_2ua find v(xdutc.xin) when v(snksrc)=1.1
.meas tran vxin_10ua find v(xdutd.xin) when v(snksrc)=1.1
.meas tran vxout_2ua_1v1 find v(xdutc.xout) when v(snksrc)=1.1
.meas tran vxout_10ua_1v1 find v(xdutd.xout) when v(snksrc)=1.1
.meas tran ratio_err_2ua_1v1_pct param='(isnk_lo_1v1/(100*(2u + (vddh - virefc)/10g)) - 1)*100'
.meas tran ratio_err_10ua_1v1_pct param='(isnk_hi_1v1/(100*(10u + (vddh - virefd)/10g)) - 1)*100'
.meas tran sink_err_2ua_1v1_pct param='(isnk_lo_1v1/200u - 1)*100'
.meas tran sink_err_10ua_1v1_pct param='(isnk_hi_1v1/1m - 1)*100'
.meas tran sink_err_2ua_4v_pct param='(isnk_lo_4v/200u - 1)*100'
.meas tran sink_err_10ua_4v_pct param='(isnk_hi_4v/1m - 1)*100'

.end
