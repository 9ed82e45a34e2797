* Sequencer in the loop: the RTL runs through d_cosim, and its outputs appear
* on en_a to inj_a for the controller's output drivers. The deck gives balen,
* the controller's reset rstn and trst, the release of the power-up reset. The
* first frame starts at the third rising clock edge after trst, so trst = 2u
* starts it at 25 us.

* CLOCK
* A digital source, not a bench pulse through a kit buffer and a bridge:
* ngspice re-delivered bridged clock edges to d_cosim whenever it rejected a
* time step, and under supply ripple the frame ran at twice its rate.
.model clock_vectors d_source(input_file="$ROOT/build/rtl/clock.vec")
aclock [d_clk] clock_vectors

* EDGE GUARD
* With 1 us steps, ngspice rejected steps that ended on a clock edge after
* d_cosim had already taken the edge, and the Icarus shim stopped on a time
* reversal. A breakpoint 20 ns ahead of every edge keeps the step that reaches an
* edge a few ns long, so the decks can let the step grow to 1 us in the idle
* ticks. The guard is a sawtooth with one corner there and one on the edge,
* because each extra corner costs the idle ticks a run of short steps.
vguard guard 0 pwl(0 1 4.98u 0 5u 1) r=0
rguard guard 0 1k
vporn porn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 {trst} 0 {trst+2n} {vdd})

* SEQUENCER
.model to_digital adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
abridge_in [porn rstn balen up dn] [d_porn d_rstn d_balen d_up d_dn] to_digital
aseq [d_clk d_porn d_rstn d_balen d_up d_dn] [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] sequencer_model
abridge_out [d_en d_keep d_rst d_cmp d_smp d_ph1 d_ph2 d_inj] [en_a keep_a rst_a cmp_a smp_a ph1_a ph2_a inj_a] to_core
