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
* ngspice rejects a step that ends on a clock edge after d_cosim has taken the
* edge, and the Icarus shim then stops on a time reversal. A breakpoint 20 ns
* ahead of an edge keeps the step that reaches it a few ns long. The guard is a
* sawtooth with one corner there and one on the edge, ahead of the ten edges of
* a frame where an output switches: ticks 0, 1, 2, 3, 4, 9, 10, 15 and 16 and
* the falling edge in tick 0. Each corner costs a run of short steps, and an
* edge that switches nothing sees no step rejected, so the others go unguarded.
* The deck gives tframe, the start of its first frame, and a deck whose frames
* leave the 1 ms grid guards every edge itself.
vguard guard 0 pwl(0 1 10.98u 0 11u 1 15.98u 0 16u 1 20.98u 0 21u 1 30.98u 0 31u 1 40.98u 0
+ 41u 1 50.98u 0 51u 1 100.98u 0 101u 1 110.98u 0 111u 1 160.98u 0 161u 1 170.98u 0 171u 1
+ 1000u 1) td={tframe-11u} r=0
rguard guard 0 1k
vporn porn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 {trst} 0 {trst+2n} {vdd})

* SEQUENCER
.model to_digital adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
abridge_in [porn rstn vdd_ok balen up dn] [d_porn d_rstn d_vdd_ok d_balen d_up d_dn] to_digital
aseq [d_clk d_porn d_rstn d_vdd_ok d_balen d_up d_dn] [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] sequencer_model
abridge_out [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] [en_a keep_a rst_a cmp_a smp_a ph1_a ph2_a inj_a] to_core
