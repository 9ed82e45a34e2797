.subckt hbridge EL ELCOM SNK IREF VCASN P1 P1B P2 P2B KEEP KEEPB VCM VDDH VDDA VSS

* REFERENCE INPUT
* One unit cell of the mirror. The cascode is weak on purpose, so that VCASS (two thresholds) leaves
* about 0.4 V across the mirror device and the input cascode stays saturated.
xcasin IREF VCASS XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; weak cascode, leaves about 0.4 V on the mirror
xmirin XIN IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; unit cell, L 2 for matching from 2 to 10 uA

* CASCODE BIAS
* Two lines, each a fraction of IREF through its own PMOS mirror into two stacked diodes near weak
* inversion, so each stays close to two thresholds over the whole IREF range. VCASS biases the
* sink, whose cascodes kick it by more than a volt when the phase switches open and close.
* VCASN goes to the hold block's balance cascode alone, and a mirror of its own keeps the kicks
* of VCASS off it. VCASN biases only the balance path, so its mirror draws from VDDA and counts
* in the engine's power. Both run in every tick, because the hold needs VCASN from tick 0 to
* the end of phase 2.
xmircp PCOPY IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; about a twentieth of the unit, for the cascode bias
xpcopy PCOPY PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; diode for xpbias, long so that 0.1 to 0.5 uA needs little width
xpbias VCASS PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xpcopy, IREF/20 into the sink's diodes
xdiatop VCASS VCASS NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32   ; same current density as a W 40 diode at IREF/4
xdiabot NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32   ; as xdiatop
xmircb PBALC IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; half of xmircp, the hold's line has no kicks to recover from
xpbalc PBALC PBALC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xpcopy
xpbal VCASN PBALC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xpbalc, IREF/40 into the hold's diodes
xdbaltop VCASN VCASN NBAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; half of xdiatop at half its current, so both lines sit at one voltage
xdbalbot NBAL NBAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; as xdbaltop
cvcasn VCASN VSS 50f ; wire estimate to the hold block
cvcass VCASS VSS 20f ; wire estimate along the sink

* SINK
* 100 copies of the unit cell, 1 mA at 10 uA. The kit's threshold shift follows each instance's
* width, so the sink is the unit instance with m=100 rather than one wide device. Both phases use
* this one sink, so a mismatch draw shared by its copies moves both amplitudes together.
xcas SNK VCASS XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100   ; 100 cascode units, as xcasin
xmir XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 m=100   ; 100 mirror units, as xmirin

* PHASE SWITCHES
* PMOS about 115 Ohm at 4.5 V gate drive, 0.15 V at 1.3 mA
xsrc1 ELCOM P1B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=77.4 ps=77.4   ; about 115 Ohm at 4.5 V gate drive
xsnk1 EL P1 SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=38.7 ps=38.7   ; about 120 mV at 1 mA
xsrc2 EL P2B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=77.4 ps=77.4   ; about 115 Ohm at 4.5 V gate drive
xsnk2 ELCOM P2 SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=38.7 ps=38.7   ; about 120 mV at 1 mA

* KEEPER
xkeepn ELCOM KEEP VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; with xkeepp, ELCOM within 0.1 mV of VCM in one tick
xkeepp ELCOM KEEPB VCM VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; twice the NMOS width, for the upper common mode

.ends
