deadzone block: comparator thresholds referred to the electrode difference

* SUPPLIES
vdda vdda 0 {vddh}
vdd vdd 0 {vdd}

* CONTROLS, EN from 1 us on, RST for the first half tick, CMP from 11 us on
ven en_s 0 pwl(0 0 1u 0 1.02u {vddh})
venb enb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0)
vrst rst_s 0 pwl(0 0 1u 0 1.02u {vddh} 6u {vddh} 6.02u 0)
vrstb rstb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0 6u 0 6.02u {vddh})
vcmp cmp_s 0 pwl(0 0 11u 0 11.02u {vddh})
vcmpb cmpb_s 0 pwl(0 {vddh} 11u {vddh} 11.02u 0)
ren en_s en 1k
renb enb_s enb 1k
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcmp cmp_s cmp 1k
rcmpb cmpb_s cmpb 1k

* BIAS
ibias 0 ibias 1u
rbias ibias 0 100meg

* ELECTRODE PAIR
* triangle from -30 mV up to +30 mV and back over 2 ms, plus a step for the decision time
vvcm vcm 0 1.75
rcm vcm elcom 1k
vramp ramp 0 pwl(0 -0.03 20u -0.03 1020u 0.03 2020u -0.03)
eramp eldrive elcom ramp 0 1
vstep elstep eldrive 0
rel elstep el 2k

* LOADS
vabs iabs iabs_ref 0
vref iabs_ref 0 1
cup up 0 10f
cdn dn 0 10f

xsub el elcom rst rstb cmp cmpb en enb ibias vop von iabs icmp vdda 0 subtractor
xcmp vop von icmp en enb up dn vdda vdd 0 comparator

.control
set num_threads=1
save v(el) v(elcom) v(up) v(dn) v(cmp) v(vdd)
tran 0.5u 2030u 0 1u
meas tran vddv find v(vdd) at=1u
let vmid = 0.5*vddv
set vm = "$&vmid"
meas tran elu find v(el) when v(up)=$vm rise=1 from=20u
meas tran ecu find v(elcom) when v(up)=$vm rise=1 from=20u
meas tran upmax max v(up) from=1.5u to=10.9u
meas tran dnmax max v(dn) from=1.5u to=10.9u
meas tran eld find v(el) when v(dn)=$vm rise=1 from=1030u
meas tran ecd find v(elcom) when v(dn)=$vm rise=1 from=1030u
let upper = (elu-ecu)*1e3
let lower = -(eld-ecd)*1e3
echo "upper_mv = $&upper"
echo "lower_mv = $&lower"
echo "tick0_up_max_v = $&upmax"
echo "tick0_dn_max_v = $&dnmax"
let stepu = (upper+6)*1e-3
let stepd = -(lower+6)*1e-3
set stepu = "$&stepu"
set stepd = "$&stepd"

* decision time at 6 mV past each threshold
alter eramp gain=0
alter vstep dc = $stepu
tran 10n 40u
meas tran tcmp when v(cmp)=2.5 rise=1
meas tran tup when v(up)=$vm rise=1 from=11u
meas tran up_before find v(up) at=10.9u
let up_delay = (tup-tcmp)*1e6
echo "up_decision_us = $&up_delay"
alter vstep dc = $stepd
tran 10n 40u
meas tran tcmp2 when v(cmp)=2.5 rise=1
meas tran tdn2 when v(dn)=$vm rise=1 from=11u
meas tran dn_before find v(dn) at=10.9u
let dn_delay = (tdn2-tcmp2)*1e6
echo "dn_decision_us = $&dn_delay"
.endc
.end
