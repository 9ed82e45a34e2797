.subckt vddok VDD OFF VDDH VSS

* SUPPLY DETECTOR
* Two long PMOS diodes limit the pull-up of DET to nanoamperes while VDD is up.
xdia1 N1 N1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long diode, nanoamperes from VDDH
xdia2 N2 N2 N1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long diode, nanoamperes from VDDH
xdetp DET VDD N2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, keeps the detector current at nanoamperes
xdetn DET VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so DET trips near 1 V

* LATCH
xsupn SUPB VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; beats the latch load above about 1.15 V
xlown SUP DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pulls SUP down while DET is high
xsupp SUPB SUP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak load, about 10 uA
xlowp SUP SUPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak load, as xsupp

* OUTPUT BUFFER
xoutn OFF SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives nine OFF gates and 20 fF
xoutp OFF SUP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; drives nine OFF gates and 20 fF
cwire OFF VSS 20f ; wire estimate to the shifters

.ends
