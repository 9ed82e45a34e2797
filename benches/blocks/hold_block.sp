hold block bench: copier with precharge, 130 us hold, phase-2 injection

.param vcasn=1.5 vsnk=2.0

* Gear integration, because the trapezoidal rule rings on the ammeter current of the ideal
* SNK source and moves the phase-2 readings by several percent.
.option method=gear

* SUPPLY
vdda vdda 0 {vddh}

* LEVEL-SHIFTED CONTROLS
* Two frames from 1 us, 1 ms apart. The first starts from an empty hold capacitor, as after power-up.
ven ensrc 0 pulse(0 {vddh} 1u 20n 20n 29.98u 1m)
vrst rstsrc 0 pulse(0 {vddh} 1u 20n 20n 4.98u 1m)
vsmp smpsrc 0 pulse(0 {vddh} 11u 20n 20n 9.98u 1m)
vsmpb smpbsrc 0 pulse({vddh} 0 11u 20n 20n 9.98u 1m)
vinj injsrc 0 pulse(0 {vddh} 101u 20n 20n 49.98u 1m)
vinjb injbsrc 0 pulse({vddh} 0 101u 20n 20n 49.98u 1m)

* BRIDGE BIASES
vcas vcassrc 0 {vcasn}
vsnk snksrc 0 {vsnk}

* ONE COPIER PER TEST CURRENT
* IABS carries the subtractor's zero reading in tick 0 and the test current from cmp rising in
* tick 1. IPRE comes from a PMOS copy of a 1 uA bias line that EN turns on, as the subtractor
* sources it.
.subckt lane ia iabs snkin ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda iin1=1u iin2=1u
iin 0 ia pwl(0 0 1u 0 1.02u 40n 11u 40n 11.02u {iin1} 31u {iin1} 31.02u 0
+ 1.001m 0 1.00102m 40n 1.011m 40n 1.01102m {iin2} 1.031m {iin2} 1.03102m 0)
rin ia 0 100meg
ren ensrc en 1k
rrst rstsrc rst 1k
rsmp smpsrc smp 1k
rsmpb smpbsrc smpb 1k
rinj injsrc inj 1k
rinjb injbsrc injb 1k
rcas vcassrc vcasn 10k
ibias pb 0 1u
rbias vdda pb 100meg
xpdio pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpoff pb en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpout ipre pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16
xhold iabs ipre rst smp smpb inj injb vcasn snkin vdda 0 hold
.ends

xl1 ia1 iabs1 snk1 ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin1=0.31u iin2=0.31u
xl2 ia2 iabs2 snk2 ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin1=0.78u iin2=0.78u
xl3 ia3 iabs3 snk3 ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin1=1.95u iin2=1.95u
xl4 ia4 iabs4 snk4 ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin1=3.9u iin2=3.9u
xl5 ia5 iabs5 snk5 ensrc rstsrc smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin1=3.9u iin2=0.31u

* AMMETERS
vam1 ia1 iabs1 0
vam2 ia2 iabs2 0
vam3 ia3 iabs3 0
vam4 ia4 iabs4 0
vam5 ia5 iabs5 0
vbal1 snksrc snk1 0
vbal2 snksrc snk2 0
vbal3 snksrc snk3 0
vbal4 snksrc snk4 0
vbal5 snksrc snk5 0

* Every hold capacitor starts empty, as after power-up.
.ic v(xl1.xhold.hold)=0 v(xl2.xhold.hold)=0 v(xl3.xhold.hold)=0 v(xl4.xhold.hold)=0 v(xl5.xhold.hold)=0

.save i(vam1) i(vam2) i(vam3) i(vam4) i(vam5) i(vbal1) i(vbal2) i(vbal3) i(vbal4) i(vbal5)
.save v(xl1.xhold.hold) v(xl5.xhold.hold) v(xl1.ipre)

.control
tran 20n 1.16m 0 200n

* REFERENCE, 1 us BEFORE THE SMP FALL
meas tran ia_0p31 avg i(vam1) from=1.0197m to=1.0207m
meas tran ia_0p78 avg i(vam2) from=1.0197m to=1.0207m
meas tran ia_1p95 avg i(vam3) from=1.0197m to=1.0207m
meas tran ia_3p9 avg i(vam4) from=1.0197m to=1.0207m
meas tran ia_after avg i(vam5) from=1.0197m to=1.0207m

* BALANCE CURRENT IN PHASE 2
meas tran istart_0p31 avg i(vbal1) from=1.102m to=1.103m
meas tran istart_0p78 avg i(vbal2) from=1.102m to=1.103m
meas tran istart_1p95 avg i(vbal3) from=1.102m to=1.103m
meas tran istart_3p9 avg i(vbal4) from=1.102m to=1.103m
meas tran iend_0p31 avg i(vbal1) from=1.1499m to=1.1509m
meas tran iend_0p78 avg i(vbal2) from=1.1499m to=1.1509m
meas tran iend_1p95 avg i(vbal3) from=1.1499m to=1.1509m
meas tran iend_3p9 avg i(vbal4) from=1.1499m to=1.1509m
meas tran iend_after avg i(vbal5) from=1.1499m to=1.1509m

* LEAK WITH INJ OPEN
meas tran ioff_3p9 avg i(vbal4) from=1.08m to=1.09m

* FIRST FRAME AFTER POWER-UP
meas tran iend1st_0p31 avg i(vbal1) from=149.9u to=150.9u
meas tran iend1st_0p78 avg i(vbal2) from=149.9u to=150.9u
meas tran iend1st_1p95 avg i(vbal3) from=149.9u to=150.9u
meas tran iend1st_3p9 avg i(vbal4) from=149.9u to=150.9u

* FIGURES
let iref_0p31 = 50*ia_0p31
let iref_0p78 = 50*ia_0p78
let iref_1p95 = 50*ia_1p95
let iref_3p9 = 50*ia_3p9
let iref_after = 50*ia_after
let droop_pct_0p31 = 100*abs(iend_0p31 - iref_0p31)/iref_0p31
let droop_pct_0p78 = 100*abs(iend_0p78 - iref_0p78)/iref_0p78
let droop_pct_1p95 = 100*abs(iend_1p95 - iref_1p95)/iref_1p95
let droop_pct_3p9 = 100*abs(iend_3p9 - iref_3p9)/iref_3p9
let droop_pct_after = 100*abs(iend_after - iref_after)/iref_after
let step_pct_0p31 = 100*(istart_0p31 - iref_0p31)/iref_0p31
let step_pct_0p78 = 100*(istart_0p78 - iref_0p78)/iref_0p78
let step_pct_1p95 = 100*(istart_1p95 - iref_1p95)/iref_1p95
let step_pct_3p9 = 100*(istart_3p9 - iref_3p9)/iref_3p9
let first_error_pct_0p31 = 100*abs(iend1st_0p31 - iend_0p31)/iend_0p31
let first_error_pct_0p78 = 100*abs(iend1st_0p78 - iend_0p78)/iend_0p78
let first_error_pct_1p95 = 100*abs(iend1st_1p95 - iend_1p95)/iend_1p95
let first_error_pct_3p9 = 100*abs(iend1st_3p9 - iend_3p9)/iend_3p9
let after_large_pct = 100*abs(iend_after - iend_0p31)/iend_0p31

print iref_0p31 iref_0p78 iref_1p95 iref_3p9
print iend_0p31 iend_0p78 iend_1p95 iend_3p9
print step_pct_0p31 step_pct_0p78 step_pct_1p95 step_pct_3p9
print droop_pct_0p31 droop_pct_0p78 droop_pct_1p95 droop_pct_3p9 droop_pct_after
print first_error_pct_0p31 first_error_pct_0p78 first_error_pct_1p95 first_error_pct_3p9
print after_large_pct ioff_3p9
.endc

.end
