.subckt subtractor EL ELCOM RST RSTB CMP CMPB EN ENB IBIAS VOP VON IABS ICMP VDDA VSS

* BIAS
* IBIAS is shunted to VSS with EN low, which pulls the NMOS gate line to 0 and turns every mirror off
xnref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA unit
xnoff IBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ shunt
xnpb PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ 1 uA into PB
xppb PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ PMOS unit, 1 uA
xppoff PB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ PB to VDDA with EN low

* TOP-PLATE REFERENCE VB
xpvb VB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ 2 uA
xnvb VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ VB about 1.45 V at 2 uA, room for the loads

* COMPARATOR BIAS
xpcmp ICMP PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ 2 uA out

* CDS CAPACITORS
xca GA BA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF
xcb GB BB sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF, as xca

* bottom plate A on ELCOM in reset, on EL while CMP is high
xna0 BA CMPB ELCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ TG for 0.5 to 3 V at 4.5 V supply
xpa0 BA CMP ELCOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ twice the NMOS width for the upper range
xna1 BA CMP EL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ TG for 0.5 to 3 V at 4.5 V supply
xpa1 BA CMPB EL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ twice the NMOS width for the upper range

* bottom plate B stays on ELCOM through a matched gate held on
xnb0 BB VDDA ELCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ matched to xna0, held on
xpb0 BB VSS ELCOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ matched to xpa0, held on

* top-plate reset
xnra GA RST VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ small reset TG, little charge on 1 pF
xpra GA RSTB VB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ small reset TG, little charge on 1 pF
xnrb GB RST VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ as xnra
xprb GB RSTB VB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ as xpra

* DEGENERATED PMOS PAIR
xptail T PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=16 ad=21.6 as=24 pd=80 ps=90   $ 16 uA, 2 x I0
xrda T SA VSS sky130_fd_pr__res_high_po w=2 l=2.46   $ 0.6 kOhm a side, trims G to 39 uS
xrdb T SB VSS sky130_fd_pr__res_high_po w=2 l=2.46   $ 0.6 kOhm, as xrda
xpa VON GA SA T sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1.25 nf=8 ad=43 as=54 pd=180 ps=225   $ 200 um2 for offset, moderate inversion for gm
xpb VOP GB SB T sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1.25 nf=8 ad=43 as=54 pd=180 ps=225   $ as xpa

* loads, VOP - VON = 2 RL i
* The gain is held near 6.7 rather than 10, so the drains stay 0.4 V under the sources at full signal
xrla VON NA VSS sky130_fd_pr__res_high_po w=0.5 l=114.4   $ 77 kOhm
xrlb VOP NB VSS sky130_fd_pr__res_high_po w=0.5 l=114.4   $ 77 kOhm, as xrla
xna NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ load diode, L 4 for matching
xnb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ load diode, as xna

* RECTIFIER
* I0 is rebuilt from the pair's own currents, (IA + IB)/2, so tail-current errors cancel
* and every NMOS copy sits at the same drain voltage, near VDDA - Vsg
xnqa PR NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ IA/4
xnqb PR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2   $ IB/4
xppr PR PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=3.6 as=4.8 pd=11 ps=16   $ I0/2
xppx PR EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, PR to VDDA with EN low

* each side passes its current above I0 to IABS, so IABS = abs(i)
xnma XA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ IA
xpia XA PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ I0 = 8 uA, 2.5% wide against the copies' drain-voltage error
xpda XA XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ rectifier diode, as xpoa
xpoa IABS XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ IABS side A, same size as its diode
xpxa XA EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, XA to VDDA with EN low

xnmb XB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ IB copy, as xnma
xpib XB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ I0 copy, as xpia
xpdb XB XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ rectifier diode, as xpda
xpob IABS XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=6 as=7.2 pd=22 ps=26   $ IABS side B, as xpoa
xpxb XB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2   $ switch only, as xpxa

* WIRE ESTIMATES
cwop VOP VSS 10f   $ wire estimate
cwon VON VSS 10f   $ wire estimate
cwabs IABS VSS 20f   $ wire estimate

.ends subtractor
