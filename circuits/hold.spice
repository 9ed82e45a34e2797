.subckt hold IABS IPRE RST SMP SMPB INJ INJB VCASN SNK VDDA VSS

* CASCODED DIODE
xdio dd IABS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, 7 um2 for a copy ratio within 2% rms from 0.31 uA up
xdcas IABS VCASN dd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one cascode unit, drains of diode and array match

* PRECHARGE REPLICA
* Seven copier units share IPRE (2 uA while EN is high), so their gate sits at the level of
* 0.29 uA a unit. RST puts it on the hold node in tick 0, and tracking in tick 1 then starts
* near the smallest balance level, whatever the previous frame left.
xrep1 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep2 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep3 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep4 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep5 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep6 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrep7 rd IPRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xrcas IPRE VCASN rd VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=1 nf=7 ad=4.06 as=4.06 pd=37.1 ps=37.1   ; seven cascode units
xpre hold RST IPRE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long, leaks to the emptied replica at 70 C

* SAMPLE SWITCH
xsmp IABS SMP hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; narrow and long against leakage at 70 C
xdum hold SMPB hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; half of xsmp's channel charge

* HOLD CAPACITOR
xcap1 hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   ; 1 pF unit, four make the planned 4 pF
xcap2 hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   ; 1 pF unit, four make the planned 4 pF
xcap3 hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   ; 1 pF unit, four make the planned 4 pF
xcap4 hold VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   ; 1 pF unit, four make the planned 4 pF

* BALANCE ARRAY
* 50 units at Vov 0.3 V with 0.31 uA each, 1.8 uS a unit
xbal1 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal2 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal3 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal4 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal5 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal6 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal7 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal8 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal9 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal10 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal11 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal12 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal13 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal14 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal15 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal16 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal17 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal18 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal19 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal20 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal21 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal22 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal23 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal24 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal25 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal26 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal27 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal28 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal29 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal30 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal31 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal32 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal33 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal34 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal35 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal36 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal37 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal38 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal39 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal40 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal41 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal42 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal43 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal44 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal45 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal46 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal47 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal48 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal49 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit
xbal50 bd hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit

* INJ STEP COMPENSATION
* When inj closes the array drain rises from 0 V to the cascode's source level, and the array
* gives up part of its channel charge and its drain overlap charge onto the hold node. The
* xcomp units take the same kinds of charge back over the same drain swing. xsx samples the
* copier diode's cascoded drain onto cx while smp is high, which is the array drain level at
* the held current, and xpx pulls cx to 0 V when inj closes. VDDA reaches the hold node only
* through switch edges. The unit count is tuned on the extracted netlist, so retune it when
* the copier unit, the cascodes or the layout change.
xcomp1 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp2 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp3 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp4 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp5 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp6 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp7 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp8 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp9 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp10 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp11 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp12 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp13 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp14 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp15 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp16 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp17 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp18 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp19 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xcomp20 cx hold cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; copier unit, so its channel charge follows the array's
xsx dd SMP cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; narrow and long against leakage at 70 C
xpx cx INJ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xsx

* BALANCE CASCODE
xcas cd VCASN bd VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=50 ad=30 as=30 pd=224 ps=224   ; 50 units as fingers, array drain 0.44 V at 195 uA

* INJ SWITCH
xinjn SNK INJ cd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2   ; TG, SNK spans 1.1 V to VDDA
xinjp SNK INJB cd VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=10.6 ps=21.2   ; TG, SNK spans 1.1 V to VDDA

.ends
