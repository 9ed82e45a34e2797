.subckt hbridge EL ELCOM SNK IREF VCASN P1 P1B P2 P2B KEEP KEEPB VCM VDDH VSS

* REFERENCE INPUT
* One unit cell of the mirror. The cascode is weak on purpose, so that VCASN (two thresholds) leaves
* about 0.4 V across the mirror device and the input cascode stays saturated.
xcasin IREF VCASN XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; weak cascode, leaves about 0.4 V on the mirror
xmirin XIN IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; unit cell, L 2 for matching from 2 to 10 uA

* CASCODE BIAS
* A quarter of IREF through a PMOS mirror into two stacked diodes near weak inversion, so VCASN stays
* close to two thresholds over the whole IREF range.
xmircp PCOPY IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; copy of the unit for the cascode bias
xpcopy PCOPY PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8   ; four times xpbias, so VCASN gets IREF/4
xpbias VCASN PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; IREF/4
xdiatop VCASN VCASN NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6   ; wide, near weak inversion at IREF/4
xdiabot NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6   ; wide, near weak inversion at IREF/4
cvcasn VCASN VSS 50f ; wire estimate to the hold block

* SINK
* 100 copies of the unit cell, 1 mA at 10 uA. The kit's threshold shift depends on the width of each
* instance, so the sink repeats the unit instance instead of one wide device to keep the ratio at every corner.
xcas001 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas002 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas003 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas004 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas005 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas006 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas007 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas008 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas009 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas010 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas011 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas012 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas013 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas014 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas015 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas016 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas017 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas018 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas019 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas020 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas021 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas022 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas023 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas024 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas025 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas026 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas027 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas028 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas029 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas030 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas031 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas032 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas033 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas034 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas035 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas036 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas037 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas038 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas039 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas040 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas041 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas042 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas043 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas044 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas045 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas046 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas047 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas048 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas049 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas050 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas051 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas052 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas053 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas054 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas055 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas056 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas057 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas058 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas059 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas060 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas061 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas062 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas063 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas064 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas065 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas066 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas067 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas068 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas069 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas070 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas071 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas072 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas073 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas074 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas075 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas076 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas077 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas078 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas079 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas080 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas081 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas082 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas083 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas084 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas085 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas086 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas087 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas088 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas089 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas090 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas091 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas092 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas093 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas094 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas095 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas096 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas097 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas098 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas099 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xcas100 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; sink cascode unit, as xcasin
xmir001 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir002 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir003 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir004 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir005 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir006 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir007 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir008 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir009 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir010 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir011 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir012 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir013 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir014 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir015 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir016 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir017 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir018 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir019 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir020 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir021 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir022 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir023 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir024 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir025 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir026 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir027 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir028 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir029 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir030 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir031 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir032 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir033 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir034 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir035 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir036 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir037 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir038 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir039 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir040 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir041 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir042 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir043 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir044 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir045 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir046 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir047 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir048 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir049 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir050 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir051 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir052 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir053 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir054 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir055 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir056 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir057 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir058 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir059 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir060 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir061 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir062 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir063 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir064 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir065 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir066 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir067 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir068 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir069 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir070 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir071 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir072 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir073 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir074 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir075 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir076 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir077 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir078 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir079 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir080 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir081 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir082 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir083 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir084 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir085 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir086 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir087 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir088 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir089 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir090 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir091 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir092 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir093 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir094 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir095 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir096 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir097 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir098 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir099 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin
xmir100 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; sink mirror unit, as xmirin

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
