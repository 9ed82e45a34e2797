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

RESULTS_TABLE

## Using it

The project needs the machine's tools: ngspice 45 with d_cosim, Icarus Verilog
13, Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command of these machines. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending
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
| make pictures | doc/layout/CELL.png from those GDS files |
| make mismatch | the dead-zone bench with 200 samples at seeds 1 and 2, into build/mismatch/deadzone.txt |
| make crossings | each block bench at the corner crossings, into build/crossings.md |

`.ci/run` installs the system and Python packages that it uses and runs
`make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top level jalstim.spice |
| layout/ | One Magic Tcl script a drawn block (subtractor, comparator, hold) |
| rtl/ | The frame sequencer |
| benches/ | ngspice decks for every row, the shared fixture and sequencer include, block benches |
| jalstim/ | Figures from the decks' tables, the ripple runner, clock vectors, mismatch and crossing summaries |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | Unit tests of the measurements, tests/cases for their inputs, tests/faults for the planted faults |
| doc/ | doc/design_notes.rst (failures met and their fixes, mismatch and crossing runs), doc/design_review.rst (review findings and what covers them), doc/layout/ (layout pictures and their script) |
