* Sequencer in the loop: bench clock through a kit buffer, the RTL through
* d_cosim, and its outputs on en_a to inj_a. The deck gives balen and trst.

* CLOCK
vclk clk_s 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclk clk_s clk_r 1k
xbuf_clk clk_r 0 0 vdd_ctl vdd_ctl clk_b sky130_fd_sc_hd__buf_2
vrstn rstn 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 {trst} 0 {trst+2n} {vdd})

* SEQUENCER
.model to_digital adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
abridge_in [clk_b rstn balen up dn] [d_clk d_rstn d_balen d_up d_dn] to_digital
aseq [d_clk d_rstn d_balen d_up d_dn] [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] sequencer_model
abridge_out [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] [en_a keep_a rst_a cmp_a smp_a ph1_a ph2_a inj_a] to_core

