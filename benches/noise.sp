noise bench: subtractor noise at VOP - VON in the compare tick, referred to the electrode difference

* ngspice's devices are silent in transient and it has no periodic noise analysis, so this deck
* gives the continuous-time part of the sample noise from .noise at the DC state of the compare
* tick. jalstim.noise adds kT/C of the sampling capacitors and prints the estimate.

* The project's simulator options select KLU, with which ngspice refuses .noise. This line
* comes after them and selects Sparse 1.3 again, and the table is then the same, bit for bit, as
* that of a run without KLU.
.options sparse

* The CDS top plates float in the compare tick, and gmin alone would pull them halfway up VDDA.
* gmin is lowered so that the ties below hold them at VB.
.options gmin=1e-16

* SUPPLIES
vdda vdda 0 {vddh}
vdd vdd 0 {vdd}

* COMPARE TICK: EN and CMP high, RST low
ven en_s 0 {vddh}
venb enb_s 0 0
vrst rst_s 0 0
vrstb rstb_s 0 {vddh}
vcmp cmp_s 0 {vddh}
vcmpb cmpb_s 0 0
ren en_s en 1k
renb enb_s enb 1k
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcmp cmp_s cmp 1k
rcmpb cmpb_s cmpb 1k

* BIAS
* 1 uA from a cascoded PMOS mirror, as in the subtractor's block bench
vddb vddb 0 {vddh}
ibref pbc 0 1u
xpb1 pbd pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb2 pbc pbc pbd vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb3 pbm pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb4 ibias pbc pbm vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ELECTRODE PAIR
* The common mode is 3.0 V, the top of the electrode range, and not 1.75 V. At 1.75 V the
* NMOS halves of the input switches (xna1, and xnb0 whose gate is VDDA) sit at Vgs 3.25 V,
* where the kit's thick-oxide NMOS gives negative channel noise at Vds = 0, and the total read
* about 5% low in power. The cell's own switches cannot be replaced from here, so the common
* mode moves instead. At 3.0 V every switch in the path reads positive and finite, and the CDS
* keeps the pair's bias and the gain the same at every common mode.
* The electrode and its return are noiseless, so the figure is the circuit's own noise.
vvcm vcm 0 3.0
rcm vcm elcom 1k noisy=0
vdv eldrive elcom dc 0 ac 1
rel eldrive el 2k noisy=0

* IABS AND IPRE INTO 1 V, ABOUT THE HOLD'S DIODE LEVEL
vabs iabs iabs_ref 0
vref iabs_ref 0 1
vpre ipre 0 1

* COMPARATOR LOAD
xcmp vop von icmp en enb up dn vdda vdd 0 comparator
cup up 0 10f
cdn dn 0 10f

xdut el elcom rst rstb cmp cmpb en enb ibias vop von iabs icmp ipre vdda 0 subtractor

* TOP-PLATE TIES
* The reset leaves GA and GB at VB, which an operating point cannot find on floating gates.
* The noiseless ties put them there, with a corner near 0.04 Hz, below the noise span.
rtiea xdut.ga xdut.vb 1e12 noisy=0
rtieb xdut.gb xdut.vb 1e12 noisy=0

.control
set num_threads=1
op
let shift = abs(v(xdut.ga) - v(xdut.vb)) + abs(v(xdut.gb) - v(xdut.vb))

* ATTENUATION FROM THE ELECTRODE TO THE PAIR'S GATES
ac dec 20 1 1g
let attenuation = mag(v(xdut.ga) - v(xdut.gb))/mag(v(eldrive) - v(elcom))

* NOISE AT VOP - VON, SAME FREQUENCIES
noise v(vop, von) vdv dec 20 1 1g
setplot noise1
let attenuation = ac1.attenuation
let top_plate_shift = 0*frequency + op1.shift
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum inoise_spectrum attenuation top_plate_shift
.endc

.end
