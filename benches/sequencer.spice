* Sequencer in the loop: the RTL runs through d_cosim, and its outputs appear
* on en_a to inj_a for the controller's output drivers. The deck gives balen,
* the controller's reset rstn, trst, the release of the power-up reset, and
* tframe. The first frame starts at the third rising clock edge after trst, so
* trst = 2u starts it at tframe = 25u.

* CLOCK
* A digital source, not a bench pulse through a kit buffer and a bridge:
* ngspice re-delivered bridged clock edges to d_cosim whenever it rejected a
* time step, and under supply ripple the frame ran at twice its rate.
.model clock_vectors d_source(input_file="$ROOT/build/rtl/clock.vec")
aclock [d_clk] clock_vectors

* EDGE GUARD
* With 1 us steps, ngspice rejected steps that ended on a clock edge after
* d_cosim had already taken the edge, and the Icarus shim stopped on a time
* reversal. A breakpoint 20 ns ahead of an edge keeps the step that reaches it a
* few ns long. The guard is a sawtooth with one corner there and one on the
* edge, over ticks 99 to 17 of every frame, where the outputs switch. The idle
* ticks move nothing at an edge and go unguarded, because each corner costs
* them a run of short steps. The deck gives tframe, the start of its first
* frame, and a deck whose frames leave the 1 ms grid guards every edge itself.
vguard guard 0 pwl(0 1 0.98u 0 1u 1 5.98u 0 6u 1 10.98u 0 11u 1 15.98u 0 16u 1 20.98u 0 21u 1
+ 25.98u 0 26u 1 30.98u 0 31u 1 35.98u 0 36u 1 40.98u 0 41u 1 45.98u 0 46u 1 50.98u 0 51u 1
+ 55.98u 0 56u 1 60.98u 0 61u 1 65.98u 0 66u 1 70.98u 0 71u 1 75.98u 0 76u 1 80.98u 0 81u 1
+ 85.98u 0 86u 1 90.98u 0 91u 1 95.98u 0 96u 1 100.98u 0 101u 1 105.98u 0 106u 1 110.98u 0
+ 111u 1 115.98u 0 116u 1 120.98u 0 121u 1 125.98u 0 126u 1 130.98u 0 131u 1 135.98u 0 136u 1
+ 140.98u 0 141u 1 145.98u 0 146u 1 150.98u 0 151u 1 155.98u 0 156u 1 160.98u 0 161u 1
+ 165.98u 0 166u 1 170.98u 0 171u 1 175.98u 0 176u 1 180.98u 0 181u 1 1000u 1) td={tframe-11u} r=0
rguard guard 0 1k
vporn porn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 {trst} 0 {trst+2n} {vdd})

* SEQUENCER
.model to_digital adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
abridge_in [porn rstn vdd_ok balen up dn] [d_porn d_rstn d_vdd_ok d_balen d_up d_dn] to_digital
aseq [d_clk d_porn d_rstn d_vdd_ok d_balen d_up d_dn] [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] sequencer_model
abridge_out [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] [en_a keep_a rst_a cmp_a smp_a ph1_a ph2_a inj_a] to_core
