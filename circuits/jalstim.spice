* jalstim top level
.subckt jalstim EL ELCOM IREF IBIAS VCM EN_IN KEEP_IN RST_IN CMP_IN SMP_IN PH1_IN PH2_IN INJ_IN UP DN VDD_OK VDDH VDDA VDD VSS

* SUPPLY MONITOR
xvddok VDD OFF VDD_OK VDDH VSS vddok

* ENGINE LEVEL SHIFTERS
xls_en  EN_IN  EN  ENB  OFF VDD VDDA VSS lsup
xls_rst RST_IN RST RSTB OFF VDD VDDA VSS lsup
xls_cmp CMP_IN CMP CMPB OFF VDD VDDA VSS lsup
xls_smp SMP_IN SMP SMPB OFF VDD VDDA VSS lsup
xls_inj INJ_IN INJ INJB OFF VDD VDDA VSS lsup

* BRIDGE LEVEL SHIFTERS
xls_ph1  PH1_IN  P1   P1B   OFF VDD VDDH VSS lsup
xls_ph2  PH2_IN  P2   P2B   OFF VDD VDDH VSS lsup
xls_keep KEEP_IN KEEP KEEPB OFF VDD VDDH VSS lsup

* STIMULATOR
xbridge EL ELCOM SNK IREF VCASN P1 P1B P2 P2B KEEP KEEPB VCM VDDH VDDA VSS hbridge

* BALANCE ENGINE
* The two 0 V sources are current probes for the droop reference and the
* balance current. They are wires to the circuit and are kept in the top level
* because a bench reads a branch current only through a source.
xsub EL ELCOM RST RSTB CMP CMPB EN ENB IBIAS VOP VON IABS_S ICMP IPRE VDDA VSS subtractor
vprobe_iabs IABS_S IABS 0
xcmp VOP VON ICMP EN ENB UP DN VDDA VDD VSS comparator
xhold IABS IPRE RST SMP SMPB INJ INJB VCASN SNK_B VDDA VSS hold
vprobe_bal SNK SNK_B 0

* WIRE LOADS
* Estimates for the routes between the bridge, the engine and the pads.
cw_el    EL    VSS 150f
cw_elcom ELCOM VSS 150f
cw_snk   SNK   VSS 100f
cw_vcasn VCASN VSS 50f
cw_iabs  IABS  VSS 30f
cw_vop   VOP   VSS 20f
cw_von   VON   VSS 20f
cw_off   OFF   VSS 60f
.ends jalstim
