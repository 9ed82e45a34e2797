.subckt vddok VDD OFF OK VDDH VSS

* REFERENCE BRANCH
* The native device has its gate on its source, so it sinks a current that
* does not follow VDD or VDDH. REF sits one thin PMOS drop under VDD.
xref REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror input, one PMOS drop under VDD
xsrc REF VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; zero-Vgs native, 0.2 nA at ss and 0 C to 9 nA at ff and 70 C

* DETECTOR
* LOW falls once xsense outruns the mirror, which needs VDD above a thin PMOS
* drop plus a thick NMOS drop. The native current is low where thresholds are
* high (ss, 0 C) and high where they are low (ff, 70 C), so the trip moves
* little over the corners.
xmir LOW REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84   ; three units of xref
xsense LOW REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; sets the trip near 1.2 V

* HYSTERESIS
* Four more units pull LOW up while GOOD is low
xhmir HYS REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=4 ad=0.2436 as=0.2436 pd=2.84 ps=2.84   ; four units of xref
xhsw LOW GOOD HYS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; open while VDD is good

* CORE INVERTERS
xgoodn GOOD LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C
xgoodp GOOD LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; short, little load on LOW
xbadn BAD GOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C
xbadp BAD GOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C

* LATCH
* SUP high means VDD is absent. GOOD and BAD swing a full VDD at the trip, so
* the latch flips as a level shifter does and VDDH does not move the trip.
xsetn SUP GOOD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; beats xsupp with a gate near the trip
xclrn SUPB BAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; beats xsupbp with a gate near the trip
xsupp SUP SUPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak latch load
xsupbp SUPB SUP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak latch load
xkeepn SUPB SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; completes a flip started by the collapse path

* COLLAPSE PATH
* When VDD falls to 0 faster than the detector can follow, GOOD and BAD are
* both low and the latch would keep its state. DET then rises and clears it.
* DET trips at 0.7 to 0.9 V, which follows VDDH but lies well under the trip.
xdia1 N1 N1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long diode
xdia2 N2 N2 N1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long diode
xdetp DET VDD N2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; on once VDD is near 0
xdetn DET VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds DET low with VDD up
xlown SUPB DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clears the latch

* OUTPUT BUFFER
xbufn SUPI SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, answers early in a collapse
xbufp SUPI SUP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak, low threshold
xoutn OFF SUPI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; eight OFF pins and the wire
xoutp OFF SUPI VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; eight OFF pins and the wire
cwire OFF VSS 20f ; wire estimate to the shifters

* WARNING REFERENCE
* A reference branch of its own. Sharing REF put this branch's gates on it,
* and OFF then rose late in a fast sag at ss and 0 C. Every threshold of the
* branch adds to the warning's level at nanoamperes, so each device has area
* in proportion to its share of the mismatch spread.
* The large PMOS gates couple WREF up with a VDD step, and the sense would
* then pull WLOW down until the native current had discharged WREF. xcwref
* keeps WREF near its settled level, so OK stays low after a step under the
* trip.
xwref WREF WREF VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=2 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78   ; sets WREF and the mirror, so its threshold counts about three times
xwsrc WREF VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22   ; sixteen units of xsrc, so WREF and WLOW follow a 1.5 mV/us sag at ss and 0 C
xcwref WREF VSS sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1   ; 0.13 pF, no OK pulse after a step to 1.1 V at any corner

* WARNING DETECTOR
* WLOW falls once VDD covers a thin PMOS drop, a thick NMOS drop and a native
* drop, 210 to 330 mV above the trip over the corners.
xwmir WLOW WREF VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=2 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1   ; half of xwref, small drain load on WLOW
xwsense WLOW WREF WDROP VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=3 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1   ; its gate loads WREF, so no longer than this
xwdrop WDROP WDROP VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.84 l=3.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84   ; centres the level, 1.47 V rising at ss and 0 C to 1.56 V at ff and 70 C

* WARNING HYSTERESIS
* About an eighth more current pulls WLOW up while WGOOD is low
xwhmir WHYS WREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84   ; 16 to 29 mV
xwhsw WLOW WGOOD WHYS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; open while VDD is above the warning

* WARNING INVERTERS
xwgoodn WGOOD WLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C
xwgoodp WGOOD WLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; short, little load on WLOW
xwbadn WBAD WGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C
xwbadp WBAD WGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C

* OK OUTPUT
* OK is the NOR of WBAD and OFF, so OK is low while OFF is high, also while
* VDD is too low for the warning inverters to hold WBAD.
xokpw OKP WBAD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; one core input and 10 fF in a few ns
xokpo OK OFF OKP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; thick gate for OFF at VDDH
xoknw OK WBAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, low leakage at 70 C
xokno OK OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; thick gate for OFF at VDDH

.ends
