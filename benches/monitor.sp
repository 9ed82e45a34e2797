vddok warning level under mismatch: VDD at which VDD_OK rises on a slow ramp

* SUPPLIES
* VDDH comes up first. VDD reaches 1.3 V, under every warning level, in
* 50 us and settles there for 50 us. It then rises at 0.2 mV/us to the
* corner's VDD, or to 1.7 V at most, and stays there for 200 us. The ramp is
* slow enough that the level is the static one within about 1 mV at ff and
* 70 C.
.param vstart=1.3 rate=200
.param vtop={min(vdd, 1.7)}
.param tslow=150u
.param ttop={tslow + (vtop - vstart)/rate}
.param tend={ttop + 200u}
vvddh vddh 0 pwl(0 0 20u {vddh})
vvdd vdd 0 pwl(0 0 50u 0 100u {vstart} {tslow} {vstart} {ttop} {vtop} {tend} {vtop})

* DEVICE UNDER TEST
xdut vdd off ok vddh 0 vddok

.include benches/monitor_load.spice

.save v(vdd) v(ok) v(off) v(okrel)
.tran 1u {tend} 0 5u

* LEVELS
* The last rising edge of OK on the slow ramp, so that an early glitch cannot
* stand for the level. If OK is already high when the slow ramp starts, or
* never rises, the measure fails and so does the run.
.meas tran ok_rise_v find v(vdd) when v(okrel)=0.5 rise=last td={tslow}

.end
