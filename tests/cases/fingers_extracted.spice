* pair, extracted by Magic
.subckt pair IN OUT BIAS VDD VSS
X0 out in tail VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3 as=1 ps=5 w=2 l=1
X1 tail in out VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=0.5 ps=3 w=2 l=1
X2 out in tail VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3 as=1 ps=5 w=2 l=1
X3 tail in out VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=0.5 ps=3 w=2 l=1
X4 out BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=2
X5 out BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=2
X6 VSS BIAS out VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=2
X7 tail BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=4
X8 VDD BIAS tail VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=4
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.6 as=9 ps=40 w=2 l=4
X10 out in bias VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X11 out VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out VSS 1.5f
C1 tail VDD 0.25f
.ends pair
