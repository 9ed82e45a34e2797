# jalstim

jalstim is a single-channel constant-current biphasic stimulator with synchronous
active charge balance, drawn at transistor level on SKY130 for an implant's
stimulation ASIC. It drives one electrode pair (EL, ELCOM) with 200 uA to 1 mA
phases of 50 us every 1 ms and holds the electrode's residual charge at or below
8 nC. Before each pulse it samples the electrode difference on two CDS
capacitors, a degenerated PMOS pair turns it into a current, and if the
difference lies outside a dead zone of about 14 mV a copy of that current,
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
                 │ VOP, VON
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

## Frame

One frame is 100 ticks of the 10 us clock. Ticks 0 to 2 enable the engine: the
CDS capacitors reset in the first half of tick 0, the comparator decides and the
copier tracks in tick 1, and the hold switch opens at the start of tick 2. Phase 1
(ticks 4 to 8) sinks from EL, phase 2 (ticks 10 to 14) sinks from ELCOM, and the
balance current joins phase 1 for EL above ELCOM (UP) or phase 2 for EL below
(DN). The keeper returns ELCOM to VCM from tick 16.

## Results

Figures from the schematic, each the worst over the cases of its row, made by
single bench runs of `signoff sim signoff/jalstim.toml BENCH --corner CORNER`
with the row's parameters (the gm row at vcm 0.5 and 3 V at every corner and
1.75 V at tt). `make test` runs every row at every corner, and signoff's report
in build/signoff/jalstim/ lists them all. A whole `.ci/run` in a clean clone
gave the same figures and ended in SIGNOFF OPEN. Its spec check took 33
minutes on 8 cores, over the 30 minute aim, and the ripple (about 20 minutes a
corner) and gm (about 15 minutes a run) benches are the longest.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| residual (6 cycles, 200 uA and 1 mA, +-100 mV) | 0.562 nC | 0.028 nC | 1.25 nC | at most 8 nC |
| function_typical (1 mA, +100 mV) | 0.555 nC | | | at most 8 nC |
| function_corners (phase charge error) | 2.84 % | 2.50 % | 3.76 % | at most 5 % |
| balance_gm | 1.953 to 1.959 | 2.039 to 2.044 | 1.817 to 1.834 | 1.5 to 2.5 uA/mV |
| deadzone_upper, 30 samples | 9.5 to 17.8 mV | | | 8 to 20 mV |
| deadzone_lower, 30 samples | 10.5 to 19.5 mV | | | 8 to 20 mV |
| ripple (200 uA and 1 mA, +40 mV) | 0.0017 % | 0.0023 % | | at most 10 % |
| droop (70 C, 5.5 V) | 0.69 % | 1.82 % | 0.37 % | at most 5 % |
| power | 13.4 uW | | | at most 16 uW |
| startup (project row) | 0.063 nC | 0.060 nC | 0.075 nC | at most 1 nC |

Notes on these figures:

- The phase charge error is worst at 200 uA, and about 2% of it is the 100 MOhm
  that the benches put across the IREF source.
- Of the 13.4 uW, 5.3 uW is the bench's 1 uA IBIAS, which the subtractor shunts
  to VSS while EN is low, because the bench source never stops.
- The residual stretch row (4 nC) is met by the same runs.
- The ripple shift is small because no analog node sits on VDD. Only the
  shifter inputs and the comparator's output inverters see the 50 mVpp, and
  the held gate voltage does not depend on them.
- The lower dead-zone threshold reaches 19.5 mV in one of the 30 samples,
  close to its 20 mV limit.

What is not met or not built yet is listed, with its best figure or its
reason, in `signoff/pending`.

## Using it

The project needs the machine's tools: ngspice 45 with d_cosim, Icarus Verilog
13, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
these machines. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

Set-up, once in a clone:

```
python3 -m pip install -r requirements.txt
make rtl     # compiles the sequencer for d_cosim and writes its clock vectors
```

Then:

```
make sim     # six cycles at 1 mA from +100 mV at the typical corner
make test    # unit tests and signoff run on every configuration in signoff/
make blocks  # each block's own bench at CORNER (default tt)
```

`.ci/run` installs the Python packages in `requirements.txt` and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top level jalstim.spice |
| rtl/ | The frame sequencer |
| benches/ | ngspice decks for every row, the shared fixture, block benches |
| jalstim/ | Figures from the decks' tables |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | Unit tests of the measurements, tests/cases for their inputs |
