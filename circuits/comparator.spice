.subckt comparator VOP VON ICMP EN ENB UP DN VDDA VDD VSS

* BIAS
* ICMP is shunted with EN low, so the NMOS gate line sits at 0 and every branch is off
xnref ICMP ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ 2 uA in, 1 uA a finger
xnoff ICMP ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ shunt, only has to beat 2 uA
xnpb PB ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2     $ 1 uA
xppb PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2    $ long for threshold current matching
xppoff PB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, PB to VDDA with EN low

* LEVEL SHIFT WITH BUILT-IN THRESHOLD
* SP = VOP + Vsg and TP = SP + 1 uA x RT, likewise SN and TN for VON
xpsp TP PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2    $ 1 uA
xrtp TP SP VSS sky130_fd_pr__res_high_po w=0.5 l=125.8   $ 85 kOhm, sets the 14 mV threshold
xpfp VSS VOP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16         $ follower, own well

xpsn TN PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA, as xpsp
xrtn TN SN VSS sky130_fd_pr__res_high_po w=0.5 l=125.8   $ 85 kOhm, as xrtp
xpfn VSS VON SN SN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ follower, as xpfp

* UP: VOP - VON above the threshold
xn1u XU1 SP CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16     $ 32 um2 pair, offset small against 85 mV at the gates
xn2u XU2 TN CU VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ matched to xn1u
xntu CU ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2      $ 1 uA tail
xp1u XU1 XU1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2     $ mirror load, 0.5 uA a side
xp2u XU2 XU1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ matched to xp1u
xp3u YU XU2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=3.6 as=4.8 pd=11 ps=16      $ twice the load, matches the 1 uA sink
xn3u YU ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA second-stage sink
xpyu YU EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ UP low with EN low
xpiu UP YU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2     $ thick oxide, its gate swings to VDDA
xniu UP YU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ thick oxide, its gate swings to VDDA

* DN: VON - VOP above the threshold
xn1d XD1 SN CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16     $ as the UP pair
xn2d XD2 TP CD VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ matched to xn1d
xntd CD ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA tail, as xntu
xp1d XD1 XD1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ mirror load, 0.5 uA a side
xp2d XD2 XD1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ matched to xp1d
xp3d YD XD2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ twice the load, matches the 1 uA sink
xn3d YD ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA second-stage sink
xpyd YD EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ DN low with EN low
xpid DN YD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ thick oxide, its gate swings to VDDA
xnid DN YD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ thick oxide, its gate swings to VDDA

.ends comparator
