.subckt comparator VOP VON ICMP EN ENB UP DN VDDA VDD VSS

* BIAS
* ICMP is a 1 uA sink in the subtractor. Its PMOS diode feeds the threshold sources directly,
* and it is pulled to VDDA with EN low, which turns every branch off.
xpref ICMP ICMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ long for threshold current matching
xpoff ICMP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only

* The followers' drains feed NB, so the tails and sinks start only once SP and SN are up.
* A sink ahead of the first stage pulled YU low and gave a 0.3 us UP and DN pulse in tick 0.
xnnb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=2 ad=3.6 as=4.8 pd=18 ps=22   $ two NMOS units, both followers' 2 uA
xnoff NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, NB at 0 with EN low

* LEVEL SHIFT WITH BUILT-IN THRESHOLD
* SP = VOP + Vsg and TP = SP + 1 uA x RT, likewise SN and TN for VON
xpsp TP ICMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA, as xpref
xrtp1 TP MP1 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ quarter of 92 kOhm, sets the 14 mV threshold
xrtp2 MP1 MP2 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1, interleaved with xrtn
xrtp3 MP2 MP3 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xrtp4 MP3 SP VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xpfp1 NB VOP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ half of the follower, 128 um2 for offset, own well
xpfp2 NB VOP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xpfp1

xpsn TN ICMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA, as xpref
xrtn1 TN MN1 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xrtn2 MN1 MN2 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xrtn3 MN2 MN3 VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xrtn4 MN3 SN VSS sky130_fd_pr__res_high_po w=0.69 l=47.3   $ as xrtp1
xpfn1 NB VON SN SN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xpfp1
xpfn2 NB VON SN SN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xpfp1

* UP: VOP - VON above the threshold
xn1u1 XU1 SP CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ 128 um2 pair for offset, two units interleaved with xn2u
xn1u2 XU1 SP CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xn2u1 XU2 TN CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xn2u2 XU2 TN CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xntu CU NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA tail
xp1u XU1 XU1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ mirror load, long so its offset stays small
xp2u XU2 XU1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ matched to xp1u
xp3u YU XU2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ twice the load W/L for the 1 uA sink, small for speed
xn3u YU NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA second-stage sink
xpyu YU EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ UP low with EN low
xcyu YU VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF, the sink cannot pull YU down before the first stage is up
xpiu UP YU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ thick oxide, its gate swings to VDDA
xniu UP YU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ thick oxide, its gate swings to VDDA

* DN: VON - VOP above the threshold
xn1d1 XD1 SN CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xn1d2 XD1 SN CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xn2d1 XD2 TP CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xn2d2 XD2 TP CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ unit of xn1u1
xntd CD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA tail, as xntu
xp1d XD1 XD1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ mirror load, as xp1u
xp2d XD2 XD1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=4.8 as=4.8 pd=17.2 ps=17.2   $ matched to xp1d
xp3d YD XD2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ as xp3u
xn3d YD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA second-stage sink
xpyd YD EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ DN low with EN low
xcyd YD VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF, as xcyu
xpid DN YD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ thick oxide, its gate swings to VDDA
xnid DN YD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ thick oxide, its gate swings to VDDA

.ends comparator
