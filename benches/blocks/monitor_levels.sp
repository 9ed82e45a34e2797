vddok block bench: trip and warning levels on a slow rise and a fall at the rated sag slope

* SUPPLIES
* VDD reaches 1.0 V, under every trip, and rises at 0.2 mV/us to the corner's
* VDD (1.7 V at most), so the rising levels are the static ones. It then
* falls at 1.5 mV/us, the sag slope that the warning is set for, so the
* falling levels and their distance include the lag of a real sag.
.param vlow=1.0 rise_rate=200 fall_rate=1.5e3
.param vtop={min(vdd, 1.7)}
.param tslow=150u
.param ttop={tslow + (vtop - vlow)/rise_rate}
.param tfall={ttop + 200u}
.param tbottom={tfall + (vtop - vlow)/fall_rate}
.param tend={tbottom + 50u}
vvddh vddh 0 pwl(0 0 20u {vddh})
vvdd vdd 0 pwl(0 0 50u 0 100u {vlow} {tslow} {vlow} {ttop} {vtop} {tfall} {vtop} {tbottom} {vlow} {tend} {vlow})

* DEVICE UNDER TEST
xdut vdd off ok vddh 0 vddok

.include benches/monitor_load.spice

.save v(vdd) v(ok) v(off) v(okrel)
.tran 1u {tend} 0 5u

* RISING LEVELS
.meas tran trip_rise_v find v(vdd) when v(off)={vddh/2} fall=last td={tslow}
.meas tran warn_rise_v find v(vdd) when v(okrel)=0.5 rise=last td={tslow}

* FALLING LEVELS
.meas tran warn_fall_v find v(vdd) when v(okrel)=0.5 fall=1 td={tfall}
.meas tran trip_fall_v find v(vdd) when v(off)={vddh/2} rise=1 td={tfall}
.meas tran warn_margin_mv param='1000*(warn_fall_v - trip_fall_v)'

.end
