# jalstim

jalstim is a single-channel constant-current biphasic stimulator with synchronous
active charge balance, drawn at transistor level on SKY130 for an implant's
stimulation ASIC. It drives one electrode pair (EL, ELCOM) with 200 uA to 1 mA
phases of 50 us every 1 ms and holds the electrode's residual charge at or below
8 nC. Before each pulse it samples the electrode difference on two CDS
capacitors, a degenerated PMOS pair behind cascodes turns it into a current, and
if the difference lies outside a dead zone of about 14 mV a copy of that current,
held on a MIM capacitor, joins the next phase that reduces the residual. Every
analog path runs on g5v0d10v5 devices from the 5 V supply, so the 1.8 V core
rail that it shares with the digital controller reaches only logic and level
shifter inputs.

The technique follows H. A. Yiğit et al., "Charge Balance Circuit for Constant
Current Neural Stimulation with Less than 8 nC Residual Charge", Section II. That
design used 10 V compliance, 3.3 V logic and buffered electrode voltages. jalstim
keeps the electrodes within 5 V compliance, uses a CDS front end so that the
pair sees the difference at a fixed low common mode over 0.5 to 3 V, and copies
the balance current with a current copier instead of holding a voltage from an
op-amp.

```
 IREF ──► hbridge (x100 cascoded sink, 4 switches, ELCOM keeper) ◄──┬── EL, ELCOM ── electrode
              │ VCASN          ▲ SNK                                │
              ▼                │ balance current                    ▼
 IBIAS ──► subtractor (CDS, degenerated PMOS pair) ───IABS───► hold (copier, 4 pF MIM, cascoded x50 mirror)
                 │ VOP, VON    └──────────────IPRE (precharge)────────►
                 ▼
           comparator (window, ±14 mV at the electrode) ── UP, DN ──► sequencer (SystemVerilog, 100 kHz)
                                                                            │ 1.8 V controls
                                                                            ▼
                                              vddok ──► lsup level shifters ──► 5 V switch gates
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| EL, ELCOM | inout | Electrode and common electrode |
| IREF | in | Stimulation reference, 2 to 10 uA into the pin, copied by 100 |
| IBIAS | in | Engine bias, 1 uA into the pin, taken only while EN is high |
| VCM | in | Electrode common mode, 0.5 to 3 V |
| EN_IN, KEEP_IN, RST_IN, CMP_IN, SMP_IN, PH1_IN, PH2_IN, INJ_IN | in | Sequencer outputs at core levels |
| UP, DN | out | Comparator decision at core levels |
| VDDH, VDDA | supply | One 4.5 to 5.5 V supply on two pins (bridge and engine), never split |
| VDD | supply | 1.62 to 1.98 V core rail |
| VSS | supply | Ground |

VCASN (the hold's cascode bias, made from IREF in the bridge), SNK and IPRE (a
2 uA source from the subtractor's bias for the hold's precharge replica) are
internal nets of the top level.

## Frame

One frame is 100 ticks of the 10 us clock. Ticks 0 to 2 enable the engine: the
CDS capacitors reset in the first half of tick 0 while the hold node is
precharged from IPRE, the comparator decides and the copier tracks in tick 1,
and the hold switch opens at the start of tick 2. Phase 1 (ticks 4 to 8) sinks
from EL, phase 2 (ticks 10 to 14) sinks from ELCOM, and the balance current
joins phase 1 for EL above ELCOM (UP) or phase 2 for EL below (DN). bal_en is
registered with the decision, so it acts on whole frames. The keeper returns
ELCOM to VCM from tick 16.

## Results

Every figure below comes from one whole `.ci/run` in a clean clone of commit
e660c25 with an empty HOME (18 minutes 13 seconds on 8 cores, exit 0). An
earlier whole run of c60b9a9, which differs in comments, tests and the ripple
runner's log check, gave the same figures. The
whole-circuit benches simulate the subtractor, comparator and hold as
extracted from their layouts (capacitance only). The bridge, the level
shifters, the supply monitor and the bench's kit buffers are not drawn and
run from their schematics, which is why signoff marks the rows "met on the
schematic". Each figure is the worst over the cases of its row at that
corner, and signoff/jalstim.toml gives the benches. The signoff run ended in
SIGNOFF OPEN, with only the rows of signoff/pending open.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| residual (6 cycles, 200 uA and 1 mA, +-100 mV) | 0.999 nC | 0.872 nC | 1.37 nC | at most 8 nC |
| residual_stretch (same runs) | 0.999 nC | 0.872 nC | 1.37 nC | at most 4 nC (stretch) |
| function_typical (1 mA, +100 mV) | 0.921 nC | | | at most 8 nC |
| function_corners (phase charge error, 200 uA and 1 mA) | 0.779 % | 0.699 % | 1.46 % | at most 5 % |
| balance_gm (vcm 0.5, 1.75 and 3 V) | 1.88 to 1.92 | 1.95 to 1.98 | 1.77 to 1.78 | 1.5 to 2.5 uA/mV |
| deadzone_upper, 30 samples | 12.1 to 15.4 mV | | | 8 to 20 mV |
| deadzone_lower, 30 samples | 12.7 to 15.9 mV | | | 8 to 20 mV |
| ripple (200 uA and 1 mA, +-40 mV) | 0.0428 % | 0.0927 % | | at most 10 % |
| droop (70 C, 5.5 V) | 0.570 % | 1.32 % | 1.95 % | at most 5 % |
| power | 10.0 uW | | | at most 16 uW |
| model_agreement | not built | | | at most 0.5 nC |
| startup (project row) | 0.0633 nC | 0.0548 nC | 0.0722 nC | at most 1 nC |
| dip_residual (project row) | 0.226 nC | 0.237 nC | 0.330 nC | at most 8 nC |
| droop_low_supply (project row, 70 C, 1.62 V, 4.5 V) | | | 3.48 % | at most 5 % |
| first_frame_error_pct (project row) | 0.0388 % | 0.188 % | 0.0215 % | at most 5 % |
| gm_mismatch (project row, 30 samples) | 1.87 to 2.05 | | | 1.5 to 2.5 uA/mV |

The drawn blocks pass their own configurations in the same run, each with
zero DRC errors, an LVS match and its own row at the three corners:

| Block | Area | Wiring | Own row | Worst |
|---|---|---|---|---|
| subtractor | 46,861 um^2 | 2,561 fF | transconductance, 30 to 50 nA/mV | 36.4 nA/mV (ff_hot) |
| comparator | 22,172 um^2 | 938 fF | decision_time, at most 5 us | 2.47 us (ff_hot) |
| hold | 20,208 um^2 | 659 fF | copy_error_small, at most 3 % | 1.45 % (ss_cold) |

Both planted faults were caught: keeper_gates_swapped (the keeper's gates
swapped in the bridge) by function_corners, and dd_via_missing (a missing via
in the hold's layout script) by the hold's LVS.

The power figures count these supply currents:

- power_uw is the balance path: VDDA (subtractor, comparator, hold, the hold's
  VCASN line, the five engine level shifters and the IBIAS mirror output that
  feeds the subtractor) plus the IP's own VDD, averaged over a frame with the
  balance acting and over an idle frame, the larger of the two. 10.0 uW is
  within the 16 uW limit but above the 8 uW that the design aimed at, since
  the VCASN line (about 2.2 uW at IREF 10 uA) now counts here.
- power_bridge_bias_uw (4.53 uW at IREF 10 uA) is VDDH less the electrode
  current inside the phase windows: the sink's VCASS line, the three bridge
  shifters, the switch gate charge and vddok.
- Neither counts the bench's reference branches or the controller's kit
  buffers.

Notes on the figures:

- The ripple shift is small because no analog node sits on VDD. Only the
  shifter inputs and the comparator's output inverters see the 50 mVpp.
- The hold block's own 3% budget is missed at the crossing ff, 70 C, 4.5 V
  (3.56%). The whole circuit there stays at 3.48% of 5%, and the block figure
  stands in signoff/pending.
- The mismatch runs of `make mismatch` (200 samples at two seeds) and the
  corner crossings of `make crossings` are recorded in doc/design_notes.rst.

What is not met or not built yet is listed, with its best figure or its
reason, in `signoff/pending`.

### Where the CI time goes

The run of e660c25 took 18 minutes 13 seconds of wall time and 124 CPU
minutes (user and system time of `.ci/run`). The jalstim spec check took 16
minutes of that, and the configurations of the drawn blocks under a minute each. The sums
of the ngspice run times under that load, per bench:

| Bench | Runs | Minutes (sum) | Longest run |
|---|---|---|---|
| ripple | 4 (two currents at tt and ss_cold) | 58.1 | 14.7 |
| gm | 9 | 31.1 | 3.7 |
| train | 12 | 23.2 | 2.1 |
| deadzone | 30 | 10.0 | 0.4 |
| engine | 33 | 9.2 | 0.3 |
| droop | 4 | 7.8 | 2.1 |
| startup | 3 | 3.1 | 1.1 |
| stim | 6 | 1.1 | 0.2 |
| power | 1 | 1.0 | 1.0 |

These sums exceed the CPU time because up to ten runs shared the eight
cores. The ripple bench sets the wall time: its 20 MHz edges need about
16 time steps a period, and signoff starts it first. Elsewhere the decks let
the time step grow to 1 us in the idle ticks behind breakpoints 20 ns ahead
of each clock edge (see doc/design_notes.rst).

## Using it

The project needs the machine's tools: ngspice 45 with d_cosim, Icarus Verilog
13, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD
and Yosys, KLayout for the layout pictures, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command of these machines. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending.

Set-up, once in a clone:

```
python3 -m pip install -r requirements.txt
```

Then:

```
make sim     # six cycles at 1 mA from +100 mV at the typical corner
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both build the sequencer, its clock vectors and the layouts that they need.
Other targets:

| Target | Does |
|---|---|
| make blocks CORNER=tt | each block's own bench in benches/blocks at one corner |
| make layout | build/layout/CELL.mag and .gds from each script in layout/ |
| make mismatch | the dead-zone bench with 200 samples at seeds 1 and 2, into build/mismatch/deadzone.txt |
| make long-train | the model over 10,000 frames at each current for every mismatch sample, into build/long_train/result.txt |
| make plots | the datasheet's plots in doc/plots from signoff sim runs (needs make mismatch first) |
| make crossings | each block bench at the corner crossings, into build/crossings.md |

`.ci/run` installs the system and Python packages that it uses and runs
`make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top level jalstim.spice |
| layout/ | One Magic Tcl script a drawn block (subtractor, comparator, hold) |
| rtl/ | The frame sequencer |
| flow/ | The sequencer's settings and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks for every row, the shared fixture, bias and sequencer includes, block benches, and benches/logic for the sequencer's Icarus testbenches |
| jalstim/ | The model and its bench, figures from the decks' tables, the ripple, logic and flow runners, clock vectors, mismatch, crossing and long-train summaries, the datasheet's plots and results table |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | Unit tests of the measurements and the model, tests/cases for their inputs, tests/faults for the planted faults |
| doc/ | doc/datasheet.rst, doc/design_notes.rst (failures met and their fixes, mismatch, crossing and long-train runs), doc/design_review.rst (review findings and what covers them), doc/plots/ (the datasheet's plots), doc/layout/picture.py (the KLayout script of the layout pictures) |
