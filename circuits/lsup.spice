.subckt lsup IN OUT OUTB OFF VDD VDDH VSS

* CORE INVERTER
xinn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum core inverter
xinp INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum core inverter, one pull-down gate of load

* OFF INVERTER
xoffn OFFB OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; small, drives one series gate
xoffp OFFB OFF VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, drives one series gate

* PULL-DOWNS
* The IN branch carries a series device on OFFB so that OFF never fights a high IN.
xpdin LATCHB IN INMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; beats the load with VDD well under the monitor's trip
xpden INMID OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16   ; series with xpdin, same size
xpdinb LATCH INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32   ; matches the series pair on the IN side
xpdoff LATCH OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full VDDH gate drive

* LATCH
xpub LATCHB LATCH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, 7 to 12 uA
xpu LATCH LATCHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak, as xpub

* OUTPUT BUFFERS
* 3 pF of switch gate in about 15 ns
xoutn OUT LATCHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 3 pF in about 15 ns
xoutp OUT LATCHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; 3 pF in about 15 ns
xoutbn OUTB LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 3 pF in about 15 ns
xoutbp OUTB LATCH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; 3 pF in about 15 ns

.ends
