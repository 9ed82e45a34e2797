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

In the whole CI run of commit b2d283d (a clean clone, with an empty HOME and
the machine's Debian Python first on PATH, 7 minutes 25 seconds of wall time
on 8 cores and 43.6 CPU minutes) every row of the specification was met at
every corner that it names, on the whole circuit with the subtractor,
comparator and hold extracted from their layouts. The worst figures were a
residual of 1.30 nC (ff_hot, 8 nC limit), a balance transconductance of 1.79
to 1.96 uA/mV, dead-zone thresholds of 12.2 to 16.4 mV over 30 mismatch
samples, a ripple shift of 0.057%, a droop of 1.93%, 10.2 uW of balance-path
power and a model within 0.013 nC of the transistors. The sequencer's
testbench and reset test found nothing, and the stock OpenROAD flow routed
it with no violation and positive slack at both corners. The subtractor,
comparator and hold configurations ended in SIGNOFF PASS. jalstim ended in
SIGNOFF OPEN, because one planted fault, hold_cap_halved, is no longer
caught by any row. It is listed in signoff/pending with its reason, and the
design was not made weaker to catch it. A second whole CI run, of ea9da91,
which only moves the decks' shared guard into one include, ran with the
pyenv Python 3.11 first on PATH and gave the same values.csv line for line
in 12 minutes 16 seconds and 72.9 CPU minutes. The machine was slower then
(the stim deck alone took 11.4 s against about 9 s earlier in the day), so
the CI time depends on the machine as much as on the code. The datasheet's
figures come from the CI run of 81297bd, which it names.

## CI time

The whole CI run of 3ef6b4b, which adds the supply monitor's mismatch
rows, exited 0 in a clean clone with an empty HOME and only /usr/local/bin,
/usr/bin and /bin on PATH, but took 35 minutes 42 seconds on 8 cores and
221.7 CPU minutes, over the 30 minutes and 150 CPU minutes that CI is
allowed. The machine ran the same decks about three times slower than for
the figures below: the stim deck alone at tt took 28.9 s on 3ef6b4b and
31.8 s with the supply monitor of c59617b, against about 9 s then. A
whole CI run of c59617b in a clean clone on the same machine, right after,
also exited 0 and also missed the budget, with 31 minutes 53 seconds and
194.4 CPU minutes. The monitor bench's 420 single-sample runs summed 9
minutes of run time, the longest 3 s, and the gm and train benches ran 5
and 6 minutes longer in sum beside them. The subtractor, comparator and hold ended in SIGNOFF PASS and
jalstim in SIGNOFF OPEN, with 27 of 27 spec items passed and only the fault
hold_cap_halved open, as before. The rows warning_rise and
warning_rise_low_supply read 1.449 to 1.586 V over their 60 samples a corner
and 1.539 to 1.587 V over the 240 samples at ff, 70 C, 1.62 V and 4.5 V.

A whole-circuit frame (1 ms) costs about 4.5 s of CPU at tt, alone on this
machine: the six-cycle train at 1 mA from +100 mV took 24.9 s for 5.23 ms,
2.1 s of it reading the netlist (``signoff sim signoff/jalstim.toml train
--corner tt --at istim=1e-3 --at offset=0.1`` on b2d283d, run again with
ngspice's rusage). A frame takes about 2,300 time points and 8,200 Newton
iterations over 2,259 circuit equations, and evaluating about 400
transistors takes 0.37 ms of each iteration. The ten clock edges where an
output switches take 57% of the points (each passes through a kit buffer, a
level shifter and the bridge or engine it drives, with breakpoints 20 ns
ahead of it and a run of short steps after), the 81 idle ticks 34% at the
1 us step limit, and the other ticks from 99 to 17 the rest. On b6fdd71 a
frame cost about 9.7 s, with 557 transistors (Magic extracts every finger of the
drawn blocks) and a guard corner ahead of every edge of ticks 99 to 17.
Every extracted capacitor (605 in the drawn blocks) stays in the netlist.

The table gives each bench's ngspice runs in two whole runs on this
machine, with 8 cores: ``signoff run signoff/jalstim.toml`` on b6fdd71
(16 minutes 1 second and 108 CPU minutes for that configuration alone) and
the CI run of b2d283d. A run's time is taken from its folder under
build/signoff, from the deck's creation to the last write of its log, so it
includes the slowdown from the other runs beside it, and the sums exceed
the CPU time.

| Bench | Runs | Sum of run times (min) | Longest run (s) | Runs on b6fdd71 | Sum on b6fdd71 (min) | Longest on b6fdd71 (s) |
|---|---|---|---|---|---|---|
| ripple | 12 | 18.5 | 192 | 2 | 28.8 | 873 |
| gm | 9 | 9.3 | 70 | 9 | 15.0 | 113 |
| train | 12 | 6.7 | 40 | 12 | 14.2 | 90 |
| model | 9 | 3.5 | 39 | 9 | 13.6 | 135 |
| deadzone | 30 | 3.5 | 9 | 30 | 14.1 | 35 |
| sag | 3 | 2.6 | 54 | 3 | 7.6 | 165 |
| droop | 4 | 2.3 | 41 | 4 | 8.5 | 166 |
| engine | 33 | 1.8 | 4 | 33 | 6.8 | 16 |
| reset | 3 | 1.0 | 21 | 3 | 3.2 | 71 |
| startup | 3 | 0.8 | 15 | 3 | 1.7 | 39 |
| stim | 6 | 0.5 | 5 | 6 | 1.7 | 22 |
| power | 1 | 0.3 | 16 | 1 | 0.9 | 56 |
| faults (three benches, 10 runs) | 10 | 1.9 | 28 | 10 | 3.6 | 53 |
| block benches of the subtractor, comparator and hold | 10 | 3.1 | 22 | | | |
| flow (OpenROAD, 2 threads) | 1 | 1.2 | 73 | | | |

The ripple bench is six single-frame runs at each of its two corners, and
its run at -40 mV, which carries the 20 MHz ripple from tick 0 to the end of
phase 2 (3,140 periods at about 25 time points each), is the longest single
run in CI: 192 s in the run of b2d283d and 376 s in the slower run of
ea9da91. On a machine three times slower than the first it would take about
10 minutes. The changes that brought the time down, and what each
did to the figures, are in doc/design_notes.rst (Sequencer and benches).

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
| make monitor-mismatch | the supply monitor's trip and warning levels with 240 samples at each corner and at ff, 70 C with both supplies low, into build/monitor_mismatch/levels.txt |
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
