lsup block bench: delay, static current and OFF override

* SUPPLIES
vvddh vddh 0 {vddh}
vvdd vdd 0 pwl(0 {vdd} 11u {vdd} 11.01u {vdd/2} 14u {vdd/2} 14.01u 0 16u 0 16.01u {vdd})

* STIMULUS
vin insrc 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0 5u 0 5.01u {vdd})
rin insrc in 1k
voff offsrc 0 pwl(0 0 9u 0 9.01u {vddh} 18u {vddh} 18.01u 0)
roff offsrc off 1k

* DEVICE UNDER TEST
xdut in out outb off vdd vddh 0 lsup
cout out 0 3p
coutb outb 0 3p

.save v(in) v(out) v(outb) i(vvddh) i(vvdd)
.tran 2n 20u

.meas tran tpd_rise_out trig v(in) val={vdd/2} rise=1 targ v(out) val={vddh/2} rise=1
.meas tran tpd_fall_out trig v(in) val={vdd/2} fall=1 targ v(out) val={vddh/2} fall=1
.meas tran tpd_fall_outb trig v(in) val={vdd/2} rise=1 targ v(outb) val={vddh/2} fall=1
.meas tran tpd_rise_outb trig v(in) val={vdd/2} fall=1 targ v(outb) val={vddh/2} rise=1
.meas tran ivddh_high avg i(vvddh) from=7u to=8.5u
.meas tran ivddh_low avg i(vvddh) from=4u to=4.9u
.meas tran ivdd_high avg i(vvdd) from=7u to=8.5u
.meas tran ivdd_low avg i(vvdd) from=4u to=4.9u
.meas tran tpd_max_ns param='1e9*max(max(tpd_rise_out, tpd_fall_out), max(tpd_rise_outb, tpd_fall_outb))'
.meas tran static_vddh_na param='-1e9*min(ivddh_high, ivddh_low)'
.meas tran static_vdd_na param='-1e9*min(ivdd_high, ivdd_low)'

* OFF OVERRIDE
* OUT must sit at 0 and OUTB at VDDH while OFF is high, at full, half and no VDD.
.meas tran off_out_v find v(out) at=10.5u
.meas tran off_outb_v find v(outb) at=10.5u
.meas tran off_half_out_v find v(out) at=13.5u
.meas tran off_half_outb_v find v(outb) at=13.5u
.meas tran off_novdd_out_v find v(out) at=15.5u
.meas tran off_novdd_outb_v find v(outb) at=15.5u
.meas tran release_out_v find v(out) at=19.5u
.meas tran release_outb_v find v(outb) at=19.5u

.end
