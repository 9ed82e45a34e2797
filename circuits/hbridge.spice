.subckt hbridge EL ELCOM SNK IREF VCASN P1 P1B P2 P2B KEEP KEEPB VCM VDDH VSS

* REFERENCE INPUT
* One unit cell of the mirror. The cascode is weak on purpose, so that VCASN (two thresholds) leaves
* about 0.4 V across the mirror device and the input cascode stays saturated.
xcasin IREF VCASN XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirin XIN IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9

* CASCODE BIAS
* A quarter of IREF through a PMOS mirror into two stacked diodes near weak inversion, so VCASN stays
* close to two thresholds over the whole IREF range.
xmircp PCOPY IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xpcopy PCOPY PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
xpbias VCASN PCOPY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; IREF/4
xdiatop VCASN VCASN NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6
xdiabot NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6
cvcasn VCASN VSS 50f ; wire estimate to the hold block

* SINK
* 100 copies of the unit cell, 1 mA at 10 uA. The kit's threshold shift depends on the width of each
* instance, so the sink repeats the unit instance instead of one wide device to keep the ratio at every corner.
xcas001 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas002 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas003 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas004 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas005 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas006 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas007 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas008 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas009 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas010 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas011 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas012 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas013 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas014 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas015 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas016 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas017 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas018 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas019 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas020 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas021 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas022 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas023 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas024 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas025 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas026 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas027 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas028 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas029 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas030 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas031 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas032 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas033 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas034 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas035 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas036 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas037 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas038 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas039 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas040 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas041 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas042 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas043 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas044 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas045 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas046 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas047 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas048 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas049 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas050 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas051 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas052 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas053 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas054 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas055 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas056 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas057 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas058 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas059 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas060 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas061 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas062 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas063 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas064 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas065 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas066 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas067 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas068 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas069 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas070 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas071 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas072 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas073 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas074 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas075 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas076 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas077 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas078 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas079 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas080 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas081 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas082 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas083 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas084 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas085 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas086 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas087 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas088 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas089 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas090 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas091 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas092 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas093 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas094 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas095 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas096 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas097 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas098 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas099 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas100 SNK VCASN XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmir001 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir002 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir003 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir004 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir005 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir006 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir007 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir008 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir009 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir010 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir011 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir012 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir013 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir014 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir015 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir016 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir017 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir018 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir019 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir020 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir021 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir022 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir023 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir024 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir025 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir026 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir027 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir028 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir029 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir030 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir031 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir032 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir033 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir034 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir035 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir036 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir037 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir038 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir039 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir040 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir041 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir042 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir043 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir044 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir045 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir046 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir047 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir048 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir049 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir050 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir051 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir052 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir053 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir054 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir055 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir056 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir057 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir058 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir059 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir060 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir061 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir062 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir063 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir064 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir065 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir066 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir067 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir068 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir069 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir070 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir071 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir072 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir073 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir074 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir075 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir076 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir077 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir078 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir079 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir080 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir081 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir082 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir083 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir084 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir085 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir086 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir087 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir088 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir089 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir090 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir091 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir092 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir093 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir094 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir095 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir096 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir097 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir098 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir099 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmir100 XOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9

* PHASE SWITCHES
* PMOS about 115 Ohm at 4.5 V gate drive, 0.15 V at 1.3 mA
xsrc1 ELCOM P1B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=77.4 ps=77.4
xsnk1 EL P1 SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=38.7 ps=38.7
xsrc2 EL P2B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=77.4 ps=77.4
xsnk2 ELCOM P2 SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=4.35 pd=38.7 ps=38.7

* KEEPER
xkeepn ELCOM KEEP VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkeepp ELCOM KEEPB VCM VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9

.ends
