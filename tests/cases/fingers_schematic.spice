.subckt pair IN OUT BIAS VDD VSS
xa OUT IN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4 ad=1 as=1 pd=4 ps=4   $ four fingers
xu1 OUT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6   ; unit
xu2 OUT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6   ; unit
xu3 OUT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6   ; unit
xm TAIL BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
+ m=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
