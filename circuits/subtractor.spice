.subckt subtractor EL ELCOM RST RSTB CMP CMPB EN ENB IBIAS VOP VON IABS ICMP IPRE VDDA VSS

* BIAS
* IBIAS is opened with EN low, so its source rises to VDDA and stops, and the gate line is held at 0
xnen IBIAS EN NI VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ series switch, a few mV at 1 uA
xnoff NI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ holds NI at 0 with EN low
xnref NI NI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA unit, long for the threshold current
xnicmp ICMP NI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA sunk from the comparator, as xnref
xnpb PB NI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA into PB, as xnref
xppb PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ PMOS unit, 1 uA
xppoff PB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ PB to VDDA with EN low
xpipre IPRE PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ 2 uA to the hold's precharge replica, off with EN low

* TOP-PLATE REFERENCE VB AND CASCODE BIAS VC
xpvb VB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ 2 uA
xnvb VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ VB about 1.45 V at 2 uA, room for the loads
xpvc VC PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA
xnvc VC VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ VC about 1 V, cascodes saturated up to VON 1.9 V

* CDS CAPACITORS
* Two 1.6 pF units a side, so that the gate load of the larger pair keeps the attenuation near 0.75
xca1 GA BA sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1   $ 1.6 pF unit
xca2 GA BA sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1   $ 1.6 pF unit
xcb1 GB BB sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1   $ 1.6 pF unit
xcb2 GB BB sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1   $ 1.6 pF unit

* bottom plate A on ELCOM in reset, on EL while CMP is high
xna0 BA CMPB ELCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ TG for 0.5 to 3 V at 4.5 V supply
xpa0 BA CMP ELCOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ twice the NMOS width for the upper range
xna1 BA CMP EL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ TG for 0.5 to 3 V at 4.5 V supply
xpa1 BA CMPB EL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ twice the NMOS width for the upper range

* bottom plate B stays on ELCOM through a matched gate held on
xnb0 BB VDDA ELCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ matched to xna0, held on
xpb0 BB VSS ELCOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ matched to xpa0, held on

* top-plate reset
xnra GA RST VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ small reset TG, little charge on 3.2 pF
xpra GA RSTB VB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ small reset TG, little charge on 3.2 pF
xnrb GB RST VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ as xnra
xprb GB RSTB VB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ as xpra

* DEGENERATED PMOS PAIR
xptail T PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=16 ad=28.8 as=30 pd=78.4 ps=87   $ 16 uA, 2 x I0
xrda T SA VSS sky130_fd_pr__res_high_po w=2.85 l=18.94   $ 2.3 kOhm a side, sets G to 39 nA/mV at the higher attenuation
xrdb T SB VSS sky130_fd_pr__res_high_po w=2.85 l=18.94   $ as xrda

* Each side is four units, placed in common centroid
xqa1 DA GA SA T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ 800 um2 a side for offset, W/L of the first cut
xqa2 DA GA SA T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqa3 DA GA SA T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqa4 DA GA SA T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqb1 DB GB SB T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqb2 DB GB SB T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqb3 DB GB SB T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1
xqb4 DB GB SB T sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=36 as=42 pd=83.6 ps=124.2   $ unit of xqa1

* The cascodes keep the drains still, so no Miller charge leaves the floating gates.
* Each sits in its own well, because a well on T would lift its Vsg and leave the pair in triode.
xpca VON VC DA DA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=18 as=24 pd=41.8 ps=82.4   $ wide for a low Vsg
xpcb VOP VC DB DB sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=18 as=24 pd=41.8 ps=82.4   $ as xpca

* loads, VOP - VON = 2 RL i
* 77 kOhm a side in eight straight segments, wide for matching
xrla1 VON RA1 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ 9.6 kOhm segment, eight make 77 kOhm
xrla2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla4 RA3 RA4 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla5 RA4 RA5 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla6 RA5 RA6 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla7 RA6 RA7 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrla8 RA7 NA VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb1 VOP RB1 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1
xrlb8 RB7 NB VSS sky130_fd_pr__res_high_po w=1.41 l=40.59   $ as xrla1

* each load diode is two units, placed in common centroid
xnla1 NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ half of the load diode, L 4 for matching
xnla2 NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ unit of xnla1
xnlb1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ unit of xnla1
xnlb2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ unit of xnla1

* RECTIFIER
* I0 is rebuilt from the pair's own currents, (IA + IB)/2, so tail-current errors cancel
* and every NMOS copy sits at the same drain voltage, near VDDA - Vsg
xnqa PR NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ IA/4
xnqb PR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ IB/4
xppr PR PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=9.8 ps=18.4   $ I0/2
xppx PR EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, PR to VDDA with EN low

* each side passes its current above I0 to IABS, so IABS = abs(i)
xnma XA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ IA
xpia XA PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=4 nf=4 ad=7.38 as=8.61 pd=20 ps=28.8   $ I0 = 8 uA, 2.5% wide against the copies' drain-voltage error
xpda XA XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ rectifier diode, as xpoa
xpoa IABS XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ IABS side A, same size as its diode
xpxa XA EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, XA to VDDA with EN low

xnmb XB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ IB copy, as xnma
xpib XB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=4 nf=4 ad=7.38 as=8.61 pd=20 ps=28.8   $ I0 copy, as xpia
xpdb XB XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ rectifier diode, as xpda
xpob IABS XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=7.2 as=8.4 pd=19.6 ps=28.2   $ IABS side B, as xpoa
xpxb XB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, as xpxa

.ends subtractor
