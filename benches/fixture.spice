* Bench fixture shared by the whole-circuit decks. The deck gives the supply
* nodes vddh_s and vdd_r, the IREF set current from vddh_n into iref_n, pre_ctl
* and dv_node, and the controller signals en_a to inj_a (benches/sequencer.spice
* or sources).

* SUPPLIES
* VDDH, VDDA and the bench's bias generator are one supply with an ammeter each,
* so that the IP's own currents can be told from the generator's.
vsup_h vddh_s vddh_ip 0
vsup_a vddh_s vdda_n 0
vsup_ref vddh_s vddh_n 0
rvdd vdd_r vdd_rail 1
vmeas_core vdd_rail vdd_ip 0
vmeas_ctl vdd_rail vdd_ctl 0

* BIAS GENERATOR
* A chip's bias block as seen from the pins: cascoded PMOS mirror outputs, so
* the pins see gigaohms and IBIAS stops when the engine opens its path. The
* deck's set current into iref_n is sensed and pulled from the IREF mirror.
vsense_iref iref_n 0 0
fset_iref gref_c 0 vsense_iref 1
xref_d  gref_d gref_d vddh_n vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9   ; Vov about 0.3 V at 10 uA
xref_dc gref_c gref_c gref_d vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9  ; cascode diode, as xref_d
xref_o  ref_m gref_d vddh_n vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9   ; as xref_d
xref_oc iref_pin gref_c ref_m vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; as xref_d
cw_iref iref_pin 0 100f
.include benches/bias.spice

vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm_n 1k

* ELECTRODE
* The preset forces the capacitor to dv_node while pre_ctl is high, between
* frames only, so that each frame starts from a known residual.
vel el el_m 0
rel el_m ncap 2k
cel ncap elcom 100n
spre ncap np pre_ctl 0 preset_switch
epre np elcom dv_node 0 1
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
* CONTROLLER OUTPUT DRIVERS
xbuf_en   en_a   0 0 vdd_ctl vdd_ctl en_in   sky130_fd_sc_hd__buf_2
xbuf_keep keep_a 0 0 vdd_ctl vdd_ctl keep_in sky130_fd_sc_hd__buf_2
xbuf_rst  rst_a  0 0 vdd_ctl vdd_ctl rst_in  sky130_fd_sc_hd__buf_2
xbuf_cmp  cmp_a  0 0 vdd_ctl vdd_ctl cmp_in  sky130_fd_sc_hd__buf_2
xbuf_smp  smp_a  0 0 vdd_ctl vdd_ctl smp_in  sky130_fd_sc_hd__buf_2
xbuf_ph1  ph1_a  0 0 vdd_ctl vdd_ctl ph1_in  sky130_fd_sc_hd__buf_2
xbuf_ph2  ph2_a  0 0 vdd_ctl vdd_ctl ph2_in  sky130_fd_sc_hd__buf_2
xbuf_inj  inj_a  0 0 vdd_ctl vdd_ctl inj_in  sky130_fd_sc_hd__buf_2

* Wire estimates from the controller to the pins
cw_en   en_in   0 10f
cw_keep keep_in 0 10f
cw_rst  rst_in  0 10f
cw_cmp  cmp_in  0 10f
cw_smp  smp_in  0 10f
cw_ph1  ph1_in  0 10f
cw_ph2  ph2_in  0 10f
cw_inj  inj_in  0 10f
cw_up   up      0 10f
cw_dn   dn      0 10f
cw_ok   vdd_ok  0 10f

* STIMULATOR
.include circuits/jalstim.spice
xdut el elcom iref_pin ibias_n vcm_n en_in keep_in rst_in cmp_in smp_in ph1_in ph2_in inj_in up dn vdd_ok
+ vddh_ip vdda_n vdd_ip 0 jalstim
