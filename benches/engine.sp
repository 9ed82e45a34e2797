engine bench: subtractor, comparator and hold, balance gm and the first frame after power-up

* Seven frames 200 us apart, each with its own CDS reset, sampling and one injecting phase:
* -18 mV three times (power-up, then two more), +25, +50, -25 and -50 mV. Phase 1 carries the
* balance for EL above ELCOM, phase 2 for EL below.

.param vcm=1.75 iref=10u vsnk=2.0

* Gear integration, because the trapezoidal rule rings on the ammeter current of the SNK source.
.option method=gear

* SUPPLIES
vdda vdda 0 {vddh}
vdd vdd 0 {vdd}

* LEVEL-SHIFTED CONTROLS
* Frame k starts at 1 us + k 200 us: EN ticks 0 to 2, RST the first half of tick 0, CMP ticks 1
* and 2, SMP tick 1.
ven en_s 0 pulse(0 {vddh} 1u 20n 20n 29.98u 200u)
venb enb_s 0 pulse({vddh} 0 1u 20n 20n 29.98u 200u)
vrst rst_s 0 pulse(0 {vddh} 1u 20n 20n 4.98u 200u)
vrstb rstb_s 0 pulse({vddh} 0 1u 20n 20n 4.98u 200u)
vcmp cmp_s 0 pulse(0 {vddh} 11u 20n 20n 19.98u 200u)
vcmpb cmpb_s 0 pulse({vddh} 0 11u 20n 20n 19.98u 200u)
vsmp smp_s 0 pulse(0 {vddh} 11u 20n 20n 9.98u 200u)
vsmpb smpb_s 0 pulse({vddh} 0 11u 20n 20n 9.98u 200u)
vinj inj_s 0 pwl(0 0 101u 0 101.02u {vddh} 151u {vddh} 151.02u 0 301u 0 301.02u {vddh}
+ 351u {vddh} 351.02u 0 501u 0 501.02u {vddh} 551u {vddh} 551.02u 0 641u 0 641.02u {vddh}
+ 691u {vddh} 691.02u 0 841u 0 841.02u {vddh} 891u {vddh} 891.02u 0 1101u 0 1101.02u {vddh}
+ 1151u {vddh} 1151.02u 0 1301u 0 1301.02u {vddh} 1351u {vddh} 1351.02u 0)
vinjb injb_s 0 pwl(0 {vddh} 101u {vddh} 101.02u 0 151u 0 151.02u {vddh} 301u {vddh} 301.02u 0
+ 351u 0 351.02u {vddh} 501u {vddh} 501.02u 0 551u 0 551.02u {vddh} 641u {vddh} 641.02u 0
+ 691u 0 691.02u {vddh} 841u {vddh} 841.02u 0 891u 0 891.02u {vddh} 1101u {vddh} 1101.02u 0
+ 1151u 0 1151.02u {vddh} 1301u {vddh} 1301.02u 0 1351u 0 1351.02u {vddh})
ren en_s en 1k
renb enb_s enb 1k
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcmp cmp_s cmp 1k
rcmpb cmpb_s cmpb 1k
rsmp smp_s smp 1k
rsmpb smpb_s smpb 1k
rinj inj_s inj 1k
rinjb injb_s injb 1k

* STEP PACING
* ngspice has one maximum step for the whole run. The run lets the step grow to 5 us, and these
* sources, which drive nothing, put a corner every 200 ns where the held current forms or starts
* to flow: ticks 0 to 2 of the power-up frame, tick 1 of every later frame and the first 3.2 us of
* each injecting phase. The last value of each pulse is its count. A 1 us step limit without them
* moved the copy ratios by 0.2%.
vpace0 pace0 0 pulse(0 1 1u 200n 200n 200n 800n 38)
vpace1 pace1 pace0 pulse(0 1 211u 200n 200n 200n 800n 13)
vpace2 pace2 pace1 pulse(0 1 411u 200n 200n 200n 800n 13)
vpace3 pace3 pace2 pulse(0 1 611u 200n 200n 200n 800n 13)
vpace4 pace4 pace3 pulse(0 1 811u 200n 200n 200n 800n 13)
vpace5 pace5 pace4 pulse(0 1 1011u 200n 200n 200n 800n 13)
vpace6 pace6 pace5 pulse(0 1 1211u 200n 200n 200n 800n 13)
vpace7 pace7 pace6 pulse(0 1 101u 200n 200n 200n 800n 4)
vpace8 pace8 pace7 pulse(0 1 301u 200n 200n 200n 800n 4)
vpace9 pace9 pace8 pulse(0 1 501u 200n 200n 200n 800n 4)
vpace10 pace10 pace9 pulse(0 1 641u 200n 200n 200n 800n 4)
vpace11 pace11 pace10 pulse(0 1 841u 200n 200n 200n 800n 4)
vpace12 pace12 pace11 pulse(0 1 1101u 200n 200n 200n 800n 4)
vpace13 pace13 pace12 pulse(0 1 1301u 200n 200n 200n 800n 4)
rpace pace13 0 1meg

* ELECTRODE PAIR
vvcm vcm_s 0 {vcm}
rcm vcm_s elcom 1k
vdv eldrive elcom pwl(0 -0.018 576u -0.018 577u 0.025 776u 0.025 777u 0.05 976u 0.05 977u -0.025
+ 1176u -0.025 1177u -0.05)
rel eldrive el 2k

* ENGINE BIAS
iibias vdda ibias 1u
ribias vdda ibias 100meg

* CASCODE BIAS
* IREF/40 into the same two stacked diodes as the stimulator's VCASN line, loaded by its wire
* estimates only, so that the inj edges kick VCASN about as hard as on the chip.
iivcas vdda vcasn {iref/40}
rivcas vdda vcasn 10g
xdiatop vcasn vcasn nbias 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiabot nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcasn vcasn 0 100f

* SHARED SINK
* SNK reached through the on resistance of a bridge phase switch.
vsnk snk_s 0 {vsnk}
vbal snk_s snk_r 0
rsnk snk_r snk 120

* ENGINE
xsub el elcom rst rstb cmp cmpb en enb ibias vop von iabs_s icmp ipre vdda 0 subtractor
vprobe_iabs iabs_s iabs 0
xcmp vop von icmp en enb up dn vdda vdd 0 comparator
xhold iabs ipre rst smp smpb inj injb vcasn snk vdda 0 hold
cup up 0 10f
cdn dn 0 10f
cwiabs iabs 0 30f

* The hold capacitor starts empty, as after power-up.
.ic v(xhold.hold)=0

.control
save i(vbal) i(vprobe_iabs) v(dn) v(up)
tran 20n 1.36m 0 5u

* BALANCE CHARGE OF EACH FRAME'S INJECTING PHASE
meas tran q_first integ i(vbal) from=101u to=152u
meas tran q_second integ i(vbal) from=301u to=352u
meas tran q_settled integ i(vbal) from=501u to=552u
meas tran q_p25 integ i(vbal) from=641u to=692u
meas tran q_p50 integ i(vbal) from=841u to=892u
meas tran q_n25 integ i(vbal) from=1101u to=1152u
meas tran q_n50 integ i(vbal) from=1301u to=1352u

* IABS IN THE LAST MICROSECOND BEFORE EACH SMP FALL
meas tran iabs_small avg i(vprobe_iabs) from=420u to=421u
meas tran iabs_p25 avg i(vprobe_iabs) from=620u to=621u
meas tran iabs_p50 avg i(vprobe_iabs) from=820u to=821u
meas tran iabs_n25 avg i(vprobe_iabs) from=1020u to=1021u
meas tran iabs_n50 avg i(vprobe_iabs) from=1220u to=1221u
meas tran dn_small find v(dn) at=421u

* FIGURES
let phase = 50u
let ibal_small_ua = q_settled/phase*1e6
let gm_pos = (q_p50 - q_p25)/phase/25e-3*1e3
let gm_neg = (q_n50 - q_n25)/phase/25e-3*1e3
let first_error = 100*abs(q_first - q_settled)/q_settled
let second_error = 100*abs(q_second - q_settled)/q_settled
let iabs_small_ua = iabs_small*1e6
let copier_pos = (q_p50 - q_p25)/phase/(iabs_p50 - iabs_p25)
let copier_neg = (q_n50 - q_n25)/phase/(iabs_n50 - iabs_n25)
let ratio_small = q_settled/phase/iabs_small
let ratio_p25 = q_p25/phase/iabs_p25
let ratio_n25 = q_n25/phase/iabs_n25
echo "gm_ua_per_mv = $&gm_pos"
echo "gm_ua_per_mv = $&gm_neg"
echo "gm_pos_ua_per_mv = $&gm_pos"
echo "gm_neg_ua_per_mv = $&gm_neg"
echo "first_frame_error_pct = $&first_error"
echo "second_frame_error_pct = $&second_error"
echo "small_balance_ua = $&ibal_small_ua"
echo "small_iabs_ua = $&iabs_small_ua"
echo "small_dn_v = $&dn_small"
echo "copier_slope_pos = $&copier_pos"
echo "copier_slope_neg = $&copier_neg"
echo "copy_ratio_small = $&ratio_small"
echo "copy_ratio_p25 = $&ratio_p25"
echo "copy_ratio_n25 = $&ratio_n25"
.endc

.end
