hold block bench: copier, 130 us hold, phase-2 injection

.param vcasn=1.5 vsnk=2.0

* Gear integration, because the trapezoidal rule rings on the ammeter current of the ideal
* SNK source and moves the phase-2 readings by several percent.
.option method=gear

* SUPPLY
vdda vdda 0 {vddh}

* LEVEL-SHIFTED CONTROLS
* Two frames are run and the second is measured, because the first starts with the
* hold capacitor empty and 0.31 uA slews it too slowly to settle within tick 1.
vsmp smpsrc 0 pulse(0 {vddh} 10u 20n 20n 9.98u 1m)
vsmpb smpbsrc 0 pulse({vddh} 0 10u 20n 20n 9.98u 1m)
vinj injsrc 0 pulse(0 {vddh} 100u 20n 20n 49.98u 1m)
vinjb injbsrc 0 pulse({vddh} 0 100u 20n 20n 49.98u 1m)

* BRIDGE BIASES
vcas vcassrc 0 {vcasn}
vsnk snksrc 0 {vsnk}

* ONE COPIER PER TEST CURRENT
.subckt lane ia iabs snkin smpsrc smpbsrc injsrc injbsrc vcassrc vdda iin=1u
iin 0 ia pulse(0 {iin} 5u 20n 20n 24.98u 1m)
rin ia 0 100meg
rsmp smpsrc smp 1k
rsmpb smpbsrc smpb 1k
rinj injsrc inj 1k
rinjb injbsrc injb 1k
rcas vcassrc vcasn 10k
xhold iabs smp smpb inj injb vcasn snkin vdda 0 hold
.ends

xl1 ia1 iabs1 snk1 smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin=0.31u
xl2 ia2 iabs2 snk2 smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin=0.78u
xl3 ia3 iabs3 snk3 smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin=1.95u
xl4 ia4 iabs4 snk4 smpsrc smpbsrc injsrc injbsrc vcassrc vdda lane iin=3.9u

* AMMETERS
vam1 ia1 iabs1 0
vam2 ia2 iabs2 0
vam3 ia3 iabs3 0
vam4 ia4 iabs4 0
vbal1 snksrc snk1 0
vbal2 snksrc snk2 0
vbal3 snksrc snk3 0
vbal4 snksrc snk4 0

.save i(vam1) i(vam2) i(vam3) i(vam4) i(vbal1) i(vbal2) i(vbal3) i(vbal4) i(vdda)

.control
tran 20n 1.16m 0 200n

* REFERENCE AT THE SMP FALL
meas tran ia_0p31 find i(vam1) at=1.02m
meas tran ia_0p78 find i(vam2) at=1.02m
meas tran ia_1p95 find i(vam3) at=1.02m
meas tran ia_3p9 find i(vam4) at=1.02m

* BALANCE CURRENT IN PHASE 2
meas tran istart_0p31 avg i(vbal1) from=1.101m to=1.102m
meas tran istart_0p78 avg i(vbal2) from=1.101m to=1.102m
meas tran istart_1p95 avg i(vbal3) from=1.101m to=1.102m
meas tran istart_3p9 avg i(vbal4) from=1.101m to=1.102m
meas tran iend_0p31 avg i(vbal1) from=1.1489m to=1.1499m
meas tran iend_0p78 avg i(vbal2) from=1.1489m to=1.1499m
meas tran iend_1p95 avg i(vbal3) from=1.1489m to=1.1499m
meas tran iend_3p9 avg i(vbal4) from=1.1489m to=1.1499m

* LEAK WITH INJ OPEN
meas tran ioff_3p9 find i(vbal4) at=1.09m

* FIRST FRAME, HOLD STARTING EMPTY
meas tran ia1st_0p31 find i(vam1) at=20u
meas tran ia1st_0p78 find i(vam2) at=20u
meas tran ia1st_1p95 find i(vam3) at=20u
meas tran ia1st_3p9 find i(vam4) at=20u
meas tran iend1st_0p31 avg i(vbal1) from=148.9u to=149.9u
meas tran iend1st_0p78 avg i(vbal2) from=148.9u to=149.9u
meas tran iend1st_1p95 avg i(vbal3) from=148.9u to=149.9u
meas tran iend1st_3p9 avg i(vbal4) from=148.9u to=149.9u
let first_droop_pct_0p31 = 100*abs(iend1st_0p31 - 50*ia1st_0p31)/(50*ia1st_0p31)
let first_droop_pct_0p78 = 100*abs(iend1st_0p78 - 50*ia1st_0p78)/(50*ia1st_0p78)
let first_droop_pct_1p95 = 100*abs(iend1st_1p95 - 50*ia1st_1p95)/(50*ia1st_1p95)
let first_droop_pct_3p9 = 100*abs(iend1st_3p9 - 50*ia1st_3p9)/(50*ia1st_3p9)

* SECOND FRAME
let iref_0p31 = 50*ia_0p31
let iref_0p78 = 50*ia_0p78
let iref_1p95 = 50*ia_1p95
let iref_3p9 = 50*ia_3p9
let droop_pct_0p31 = 100*abs(iend_0p31 - iref_0p31)/iref_0p31
let droop_pct_0p78 = 100*abs(iend_0p78 - iref_0p78)/iref_0p78
let droop_pct_1p95 = 100*abs(iend_1p95 - iref_1p95)/iref_1p95
let droop_pct_3p9 = 100*abs(iend_3p9 - iref_3p9)/iref_3p9
let step_pct_0p31 = 100*(istart_0p31 - iref_0p31)/iref_0p31
let step_pct_0p78 = 100*(istart_0p78 - iref_0p78)/iref_0p78
let step_pct_1p95 = 100*(istart_1p95 - iref_1p95)/iref_1p95
let step_pct_3p9 = 100*(istart_3p9 - iref_3p9)/iref_3p9

print iref_0p31 iref_0p78 iref_1p95 iref_3p9
print istart_0p31 istart_0p78 istart_1p95 istart_3p9
print iend_0p31 iend_0p78 iend_1p95 iend_3p9
print step_pct_0p31 step_pct_0p78 step_pct_1p95 step_pct_3p9
print droop_pct_0p31 droop_pct_0p78 droop_pct_1p95 droop_pct_3p9
print first_droop_pct_0p31 first_droop_pct_0p78 first_droop_pct_1p95 first_droop_pct_3p9
print ioff_3p9
.endc

.end
