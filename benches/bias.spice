* IBIAS from the chip's bias block as seen from the pin: a cascoded PMOS mirror
* output on VDDA, so that the pin sees gigaohms. The deck gives the supply
* nodes vddh_n and vdda_n.
iset_bias gbias_c 0 dc 1u
xbias_d  gbias_d gbias_d vddh_n vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; Vov about 0.3 V at 1 uA
xbias_dc gbias_c gbias_c gbias_d vddh_n sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; cascode diode, as xbias_d
xbias_o  bias_m gbias_d vdda_n vdda_n sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; output on VDDA, as xbias_d
xbias_oc ibias_n gbias_c bias_m vdda_n sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; as xbias_d
cw_ibias ibias_n 0 100f
