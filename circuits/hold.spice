.subckt hold IABS SMP SMPB INJ INJB VCASN SNK VDDA VSS

* CASCODED DIODE
* one unit of the balance array, so the ratio is exactly 50
xdio dd IABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; one balance unit, so the ratio is exactly 50
* one unit of the balance cascode, so both drains sit at VCASN minus the same Vgs
xdcas IABS VCASN dd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one cascode unit, drains of diode and array match

* SAMPLE SWITCH
* long and narrow, because subthreshold leakage to the emptied diode sets the droop at 70 C
xsmp IABS SMP hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; narrow and long against leakage at 70 C
* half-size dummy takes back the channel charge released onto the hold side
xdum hold SMPB hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; half of xsmp's channel charge

* HOLD CAPACITOR
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5   ; 4 pF as planned, about 0.1% leakage through xsmp in 48 us at 70 C

* BALANCE ARRAY
* 50 units at Vov 0.19 V and 0.31 uA each, 3 fF of Cgd for the array in saturation
xbal1 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal2 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal3 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal4 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal5 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal6 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal7 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal8 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal9 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal10 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal11 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal12 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal13 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal14 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal15 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal16 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal17 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal18 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal19 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal20 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal21 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal22 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal23 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal24 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal25 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal26 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal27 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal28 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal29 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal30 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal31 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal32 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal33 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal34 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal35 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal36 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal37 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal38 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal39 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal40 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal41 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal42 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal43 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal44 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal45 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal46 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal47 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal48 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal49 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio
xbal50 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; balance unit, as xdio

* INJ STEP DUMMY
* When inj closes the balance drain leaves 0 V, and the array gives up a third of its channel
* charge and some overlap charge, which lifts the hold node by a few millivolts. This device
* forms its channel from the hold node as INJB falls and takes that charge back. Its area
* follows the array's, so retune it whenever the balance unit changes.
xcomp INJB hold INJB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=19 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; area tracks the array's released channel charge

* BALANCE CASCODE
* 50 cascode units as fingers, array drain 0.44 V at 195 uA from VCASN 1.5 V
xcas cd VCASN bd VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=30 as=30 pd=224 ps=224   ; 50 units as fingers, array drain 0.44 V at 195 uA

* INJ SWITCH
* transmission gate, since SNK spans 1.1 V to VDDA
xinjn SNK INJ cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2   ; TG, SNK spans 1.1 V to VDDA
xinjp SNK INJB cd VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2   ; TG, SNK spans 1.1 V to VDDA

* WIRE ESTIMATES
cwgate hold VSS 10f
cwdrain bd VSS 15f
cwsink cd VSS 10f

.ends
