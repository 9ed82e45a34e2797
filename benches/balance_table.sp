jalstim balance charge against the electrode difference, engine blocks
* Frames 200 us apart, each with its own CDS reset, sampling and an injection in
* phase-2 timing (ticks 10 to 14), the longest hold of the frame. Frame 0 settles
* the engine after power-up at +20 mV. Frames 1 to 25 step through 0, then
* +-5 to +-150 mV, each sign in turn.

.param istim=1m vcm=1.75

* Gear integration, because the trapezoidal rule rings on the ammeter current of the SNK source.
.option method=gear

* SUPPLIES
vsup vddh_n 0 {vddh}
vsup_a vddh_n vdda_n 0
vdd vdd 0 {vdd}

* CONTROLLER
* Frame k starts at 1 us + k 200 us: EN ticks 0 to 2, RST the first half of tick 0, CMP ticks 1
* and 2, SMP tick 1, INJ ticks 10 to 14. Each control reaches the engine through a kit buffer and
* the chip's own level shifter, because the edges of SMP and INJ move the held current.
ven en_a 0 pulse(0 {vdd} 1u 1n 1n 30u 200u)
vrst rst_a 0 pulse(0 {vdd} 1u 1n 1n 5u 200u)
vcmp cmp_a 0 pulse(0 {vdd} 11u 1n 1n 20u 200u)
vsmp smp_a 0 pulse(0 {vdd} 11u 1n 1n 10u 200u)
vinj inj_a 0 pulse(0 {vdd} 101u 1n 1n 50u 200u)
xbuf_en  en_a  0 0 vdd vdd en_in  sky130_fd_sc_hd__buf_2
xbuf_rst rst_a 0 0 vdd vdd rst_in sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_a 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_2
xbuf_smp smp_a 0 0 vdd vdd smp_in sky130_fd_sc_hd__buf_2
xbuf_inj inj_a 0 0 vdd vdd inj_in sky130_fd_sc_hd__buf_2
cw_en  en_in  0 10f
cw_rst rst_in 0 10f
cw_cmp cmp_in 0 10f
cw_smp smp_in 0 10f
cw_inj inj_in 0 10f
xls_en  en_in  en  enb  0 vdd vdda_n 0 lsup
xls_rst rst_in rst rstb 0 vdd vdda_n 0 lsup
xls_cmp cmp_in cmp cmpb 0 vdd vdda_n 0 lsup
xls_smp smp_in smp smpb 0 vdd vdda_n 0 lsup
xls_inj inj_in inj injb 0 vdd vdda_n 0 lsup

* ELECTRODE PAIR
* Each difference is set in the idle ticks of the frame before.
vvcm vcm_s 0 {vcm}
rcm vcm_s elcom 1k
vdv eldrive elcom pwl(0 0.02 179.9u 0.02 180u 0 379.9u 0 380u 0.005 579.9u 0.005 580u -0.005
+ 779.9u -0.005 780u 0.01 979.9u 0.01 980u -0.01 1179.9u -0.01 1180u 0.015 1379.9u 0.015 1380u
+ -0.015 1579.9u -0.015 1580u 0.02 1779.9u 0.02 1780u -0.02 1979.9u -0.02 1980u 0.03 2179.9u 0.03
+ 2180u -0.03 2379.9u -0.03 2380u 0.04 2579.9u 0.04 2580u -0.04 2779.9u -0.04 2780u 0.05 2979.9u
+ 0.05 2980u -0.05 3179.9u -0.05 3180u 0.06 3379.9u 0.06 3380u -0.06 3579.9u -0.06 3580u 0.08
+ 3779.9u 0.08 3780u -0.08 3979.9u -0.08 3980u 0.1 4179.9u 0.1 4180u -0.1 4379.9u -0.1 4380u 0.12
+ 4579.9u 0.12 4580u -0.12 4779.9u -0.12 4780u 0.15 4979.9u 0.15 4980u -0.15)
rel eldrive el 2k

* ENGINE BIAS
.include benches/bias.spice

* CASCODE BIAS
* The stimulator's VCASN line at this stimulation current: IREF/40 into two stacked diodes.
iivcas vdda_n vcasn {istim/100/40}
rivcas vdda_n vcasn 10g
xdiatop vcasn vcasn nbias 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiabot nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcasn vcasn 0 100f

* SHARED SINK
* SNK in phase 2 as the balance branch sees it. The supply, less the PMOS switch and the
* electrode's 2 kOhm and plus half of the capacitor's swing in the phase, reaches SNK through a
* copy of the bridge's NMOS phase switch. It carries the stimulation current, so with the
* electrode high it runs as a source follower and holds SNK about a threshold below VDDH.
vel_s elside_s 0 {vddh + 250*istim}
rel_s elside_s elside 2.12k
xswitch elside vddh_n snk 0 sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=38.7 ps=38.7
isink snk 0 {istim}
cw_snk snk 0 100f
vbal snk snk_h 0

* ENGINE
xsub el elcom rst rstb cmp cmpb en enb ibias_n vop von iabs_s icmp ipre vdda_n 0 subtractor
vprobe_iabs iabs_s iabs 0
xcmp vop von icmp en enb up dn vdda_n vdd 0 comparator
xhold iabs ipre rst smp smpb inj injb vcasn snk_h vdda_n 0 hold
cup up 0 10f
cdn dn 0 10f
cwiabs iabs 0 30f

.control
save i(vbal) i(vprobe_iabs) v(el) v(elcom) v(smp) v(inj)
* At 200 uA the droop at +-150 mV falls by about 0.0013 points for each 100 ns added to the
* maximum step, so the step stops at 300 ns.
tran 20n 5.2m 0 300n
set wr_singlescale
set wr_vecnames
wrdata balance_table.dat i(vbal) i(vprobe_iabs) v(el) v(elcom) v(smp) v(inj)
.endc

.end
