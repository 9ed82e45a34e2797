.subckt hold IABS SMP SMPB INJ INJB VCASN SNK VDDA VSS

* CASCODED DIODE
* one unit of the balance array, so the ratio is exactly 50
xdio dd IABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one unit of the balance cascode, so both drains sit at VCASN minus the same Vgs
xdcas IABS VCASN dd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SAMPLE SWITCH
* long and narrow, because subthreshold leakage to the emptied diode sets the droop at 70 C
xsmp IABS SMP hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half-size dummy takes back the channel charge released onto the hold side
xdum hold SMPB hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD CAPACITOR
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* BALANCE ARRAY
* 50 units at Vov 0.19 V and 0.31 uA each, 3 fF of Cgd for the array in saturation
xbal1 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal2 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal3 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal4 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal5 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal6 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal7 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal8 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal9 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal10 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal11 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal12 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal13 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal14 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal15 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal16 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal17 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal18 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal19 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal20 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal21 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal22 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal23 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal24 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal25 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal26 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal27 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal28 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal29 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal30 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal31 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal32 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal33 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal34 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal35 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal36 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal37 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal38 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal39 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal40 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal41 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal42 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal43 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal44 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal45 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal46 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal47 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal48 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal49 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbal50 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INJ STEP DUMMY
* When inj closes the balance drain leaves 0 V, and the array gives up a third of its channel
* charge and some overlap charge, which lifts the hold node by a few millivolts. This device
* forms its channel from the hold node as INJB falls and takes that charge back. Its area
* follows the array's, so retune it whenever the balance unit changes.
xcomp INJB hold INJB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BALANCE CASCODE
* 50 cascode units as fingers, array drain 0.44 V at 195 uA from VCASN 1.5 V
xcas cd VCASN bd VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=30 as=30 pd=224 ps=224

* INJ SWITCH
* transmission gate, since SNK spans 1.1 V to VDDA
xinjn SNK INJ cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2
xinjp SNK INJB cd VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2

* WIRE ESTIMATES
cwgate hold VSS 10f
cwdrain bd VSS 15f
cwsink cd VSS 10f

.ends
