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
shifter inputs. A supply monitor referenced to VDD alone opens every switch
before the shifters stop following, and warns the sequencer early enough that
a slow sag of the core rail, like a controller reset, ends the pulses whole.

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
                          VDD_OK ◄── vddok ──► lsup level shifters ──► 5 V switch gates
                       (to sequencer)    OFF
```

## Datasheet

doc/datasheet.rst holds the pins, the frame, the operating conditions, the
results at every corner with their margins, the model's agreement, the
mismatch distributions, power, the drawn blocks and their plots, and what
changed from the published design and why.

In the whole CI run of commit 81297bd (a clean clone with an empty HOME, 22
minutes 36 seconds of wall time on 8 cores and 147 CPU minutes) every row of
the specification was met at every corner that it names, on the whole
circuit with the subtractor, comparator and hold extracted from their
layouts. A second whole CI run, of 56dd24e, which only merges helper code,
gave the same values.csv line for line in 25 minutes 45 seconds and 166 CPU
minutes, so the run time depends on the machine's load and is close to the
30-minute aim. The worst figures were a residual of 1.37 nC (ff_hot, 8 nC limit),
a balance transconductance of 1.77 to 1.98 uA/mV, dead-zone thresholds of
12.1 to 15.9 mV over 30 mismatch samples, a ripple shift of 0.093%, a droop of
1.95%, 10.0 uW of balance-path power and a model within 0.022 nC of the
transistors. The sequencer's testbench and reset test found nothing, and the
stock OpenROAD flow routed it with no violation and positive slack at both
corners. All four planted faults were caught. Each configuration in signoff/
ended in SIGNOFF PASS.

Items still open, with their reasons, are listed in signoff/pending: the
hold's own 3% budget at one corner crossing (the whole circuit holds its 5%
row there) and two hazards in the sequencer's RTL that no bench exercises.

## Using it

The project needs the machine's tools: ngspice 45 with d_cosim, Icarus Verilog
13, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD
and Yosys, KLayout for the layout pictures, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command of these machines. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending.

From a clone, with any python3 first on PATH (an externally managed system
Python included):

```
make sim     # six cycles at 1 mA from +100 mV at the typical corner
make test    # unit tests, signoff run on every configuration in signoff/, then signoff/pending
```

The first target that needs Python makes a virtual environment in build/venv
from requirements.txt and puts it first on PATH for every target, so that
signoff's post commands run in it too. Both targets build the sequencer, its
clock vectors, the layouts and their merged extractions.

Other targets:

| Target | Does |
|---|---|
| make blocks CORNER=tt | each block's own bench in benches/blocks at one corner |
| make layout | build/layout/CELL.mag and .gds from each script in layout/ |
| make merged | build/merged/CELL.spice, Magic's extraction of each drawn block with each schematic instance's fingers as one multiplied finger |
| make mismatch | the dead-zone bench with 200 samples at seeds 1 and 2, into build/mismatch/deadzone.txt |
| make long-train | the model over 10,000 frames at each current for every mismatch sample, into build/long_train/result.txt |
| make plots | the datasheet's plots in doc/plots from signoff sim runs (needs make mismatch first) |
| make crossings | each block bench at the corner crossings, into build/crossings.md |

`.ci/run` installs the system packages that it uses and runs `make test`,
which runs every configuration even after one has failed and fails at the end.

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
