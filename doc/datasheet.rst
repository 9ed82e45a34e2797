jalstim datasheet
=================

jalstim is a single-channel constant-current biphasic stimulator with
synchronous active charge balance, at transistor level on SKY130. It drives
one electrode pair (EL, ELCOM) with cathodic-first phases of 200 uA to 1 mA and
50 us every 1 ms, and holds the electrode's residual charge at or below 8 nC.
Before each pulse two CDS capacitors sample the electrode difference, a
degenerated PMOS pair turns it into a current, and a window comparator decides
whether the difference lies outside a dead zone of about 14 mV. If it does, a
current copier holds 50 times that current on a MIM capacitor and adds it to
the first phase of the frame that reduces the residual. A balance
transconductance of 100 nF over 50 us, 2 uA/mV, would clear the residual in
one frame.

Every analog node runs from the 5 V supply on g5v0d10v5 devices. The 1.8 V
core rail, which the chip shares with its digital controller, reaches only the
sequencer, the inputs of the level shifters and the comparator's output
inverters.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - EL, ELCOM
     - inout
     - Electrode and common electrode
   * - IREF
     - in
     - Stimulation reference, 2 to 10 uA into the pin, copied by 100
   * - IBIAS
     - in
     - Engine bias, 1 uA into the pin, drawn only while EN is high
   * - VCM
     - in
     - Electrode common mode, 0.5 to 3 V
   * - EN_IN, KEEP_IN, RST_IN, CMP_IN, SMP_IN, PH1_IN, PH2_IN, INJ_IN
     - in
     - Sequencer outputs at core levels, each through a kit buffer
   * - UP, DN
     - out
     - Comparator decision at core levels, to the sequencer
   * - VDD_OK
     - out
     - Supply warning at core level, to the sequencer: high while VDD lies
       above the warning level. For nominal devices it falls at 1.409 to
       1.542 V and rises at 1.495 to 1.563 V on a 1.5 mV/us ramp over the
       corners and crossings (sag_block). Over 240 mismatch samples at each
       corner it rises at 1.445 to 1.587 V (make monitor-mismatch), so every
       sample rises below 1.62 V. Both runs are on 3ca33b9
   * - VDDH, VDDA
     - supply
     - One 4.5 to 5.5 V supply on two pins (bridge, engine). They must never be
       split, because the CDS switch wells sit on VDDA while EL reaches VDDH.
   * - VDD
     - supply
     - 1.62 to 1.98 V core rail
   * - VSS
     - supply
     - Ground

The sequencer (rtl/sequencer.sv) has the ports clk (100 kHz), por_n (power-up
reset, active low), rst_n (controller reset, active low), vdd_ok (from
VDD_OK), bal_en (high by default), up and dn in, and en, keep, rst, cmp, smp,
ph1, ph2 and inj out, which drive the EN_IN to INJ_IN pins above. The ports
are in this order.

The frame
---------

One frame is 100 ticks of the 10 us clock.

.. list-table::
   :header-rows: 1

   * - Ticks
     - Outputs high
     - Action
   * - 0
     - en, keep, rst
     - Engine biased, ELCOM held at VCM, CDS capacitors reset and the hold node
       precharged. rst falls at the falling clock edge in mid-tick.
   * - 1
     - en, keep, cmp, smp
     - EL on one CDS capacitor, the comparator decides, the copier tracks
   * - 2
     - en, keep, cmp
     - smp has fallen and the hold node is isolated. UP and DN are loaded into
       the first synchroniser flop at the end of the tick.
   * - 3
     - none
     - The second flop takes the decision, used from tick 4
   * - 4 to 8
     - ph1, and inj for UP
     - Phase 1: VDDH to ELCOM, EL to the sink
   * - 9
     - none
     - Interphase gap
   * - 10 to 14
     - ph2, and inj for DN
     - Phase 2: VDDH to EL, ELCOM to the sink
   * - 16 to 99
     - keep
     - Idle, ELCOM returned to VCM

bal_en passes through the same two flops as the decision, so it acts on whole
frames only. inj is registered and changes only at the edges where ph1 and ph2
change.

por_n acts at once. It clears every flop and holds every output low, keep
included, and it is released through a two-flop reset synchroniser. With
rst_n high, tick 0 of the first frame starts at the third rising clock edge
after por_n rises, and every output stays low until then. rst_n passes through
a two-flop synchroniser and never stops a frame in ticks 0 to 15. While its
synchronised value is low, the sequencer stops at the next rising edge from
the end of tick 15 on, and then waits with keep high and every other output
low. Once stopped, it starts tick 0 again at the third rising edge after rst_n
rises. A low pulse of rst_n whose synchronised value has ended before the end of
tick 15 is ignored, and a pulse of 16 clock periods or more always stops the
frame. If rst_n is low when por_n rises, the sequencer starts waiting at the
third edge instead. vdd_ok acts exactly as rst_n does, so a low VDD_OK ends
the frames between pulses.

rst_n may therefore be asserted in any tick. A frame that has reached tick 0
always delivers both of its phases, and the balance of the next frames is
unaffected (reset_residual row). Only por_n, which is meant for power-up,
may cut a pulse.

Supply monitor
--------------

vddok watches the core rail with references of its own (a thin PMOS drop and
a thick NMOS drop on the current of a native device with its gate on its
source), so its levels do not follow VDDH. Below its trip OFF forces every
level shifter's outputs to the state that opens every switch and holds inj
low. Above its warning level VDD_OK is high, and when VDD_OK falls the
sequencer starts no new frame. The monitor draws about 35 nA at tt
(vddok_block on 3ca33b9).

.. list-table:: Levels with nominal devices on a 1.5 mV/us ramp, at every corner and crossing (sag_block on 3ca33b9)
   :header-rows: 1

   * - Level
     - Falling
     - Rising
   * - Trip (OFF)
     - 1.198 to 1.221 V
     - 1.272 to 1.286 V
   * - Warning (VDD_OK)
     - 1.409 to 1.542 V
     - 1.495 to 1.563 V

.. list-table:: Levels under mismatch, 240 samples at each of tt, ss_cold, ff_hot and ff, 70 C with both supplies low (make monitor-mismatch on 3ca33b9)
   :header-rows: 1

   * - Level
     - Falling, at 1.5 mV/us
     - Rising, at 0.2 mV/us
   * - Trip (OFF)
     - 1.069 to 1.292 V, 28 to 32 mV rms
     - 1.152 to 1.350 V, 28 to 29 mV rms
   * - Warning (VDD_OK)
     - 1.380 to 1.568 V, 9.6 to 11.5 mV rms
     - 1.445 to 1.587 V, 9.2 to 9.7 mV rms

Every sample of that run raises VDD_OK below 1.62 V, the lowest core supply.
The shifters follow their inputs down to 0.60 to 0.84 V with nominal
devices, 234 mV under the lowest falling trip of the mismatch run. No
mismatch run of the shifters was made.

A frame that has started can still run for about 170 us after VDD_OK falls,
so a sag ends the pulses whole only if VDD takes longer than that to fall
from the warning to the trip. With nominal devices the warning falls 210 to
326 mV above the trip (least at ss and 0 C), so a sag slower than about
1.2 mV/us ends the pulses whole before OFF opens the switches. The trip and
the warning come from separate references, and under mismatch the distance
spreads by about 30 mV rms. In the mismatch run it was 131 mV at least
(ss_cold), so only a sag slower than 0.77 mV/us ends the pulses whole in
every sample. A faster fall, such as a dip to 0 in 0.1 us, can cut a pulse,
and the balance removes what it leaves (dip_residual row). The design notes
give every level at every corner and crossing and the mismatch run in full.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDH and VDDA
     - 4.5 to 5.5 V
   * - VDD
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Stimulation current
     - 200 uA to 1 mA (IREF 2 to 10 uA)
   * - Electrode
     - 2 kOhm in series with 100 nF
   * - Electrode common mode
     - 0.5 to 3 V
   * - Clock
     - 100 kHz, 1 ms frame

The corners of sign-off are tt (27 C, 1.8 V, 5.0 V), ss_cold (ss, 0 C, 1.62 V,
4.5 V, resistors and capacitors high) and ff_hot (ff, 70 C, 1.98 V, 5.5 V,
resistors and capacitors low).

Results
-------

Every figure below comes from the whole CI run (``.ci/run``, which runs
``make test``) of commit 81297bd in a clean clone with an empty HOME, 22
minutes 36 seconds on 8 cores. The whole-circuit benches simulate the
subtractor, comparator and hold as extracted from their layouts (capacitance
only) and the bridge, level shifters, supply monitor and the bench's kit
buffers from their schematics. Each cell is the worst value over the row's
cases at that corner, or the range for a row with two bounds or mismatch
samples, and the margin is the least distance to the limit over all corners.
The logic and flow rows run once with no corner and stand in the tt column.
model_agreement compares the model with the whole circuit. The CI run of
56dd24e, which only merges helper code, gave the same values.csv line for
line. The run ended in
SIGNOFF PASS for jalstim and each drawn block, with all three faults of
jalstim caught and the hold's own fault caught by its LVS.

.. include:: results.rst

The stretch row residual_stretch (4 nC) is met at every corner. The
thresholds' 30-sample rows and gm_mismatch are fixed-seed mismatch runs at tt.

Model
-----

The Python model (jalstim/model.py) follows the electrode capacitor's voltage
frame by frame:

    V(n+1) = V(n) - Q_bal(V(n) + e(n), istim) / C + q_bridge(istim) / C

Q_bal is zero inside the dead zone, follows the balance charge that the engine
blocks deliver against the difference outside it, saturates at the end of
that table, and carries the held current's droop into phase 1. q_bridge is the
net charge that the bridge leaves in a frame, and e(n) is the sampled noise.
The model bench takes every parameter from block runs at its own corner (a
balance table from 0 and 5 to 150 mV of both signs at 200 uA and 1 mA, both
thresholds from the dead-zone deck, q_bridge from the stim deck) and compares
the model's residual after six cycles with the whole circuit's.

.. list-table:: Model against transistors, ``signoff sim signoff/jalstim.toml model`` at each corner on 81297bd (``make plots``)
   :header-rows: 1

   * - Corner
     - Largest difference
     - Transistors, 200 uA
     - Model, 200 uA
     - Transistors, 1 mA
     - Model, 1 mA
   * - tt
     - 0.022 nC
     - 0.998, -0.999 nC
     - 0.993, -1.009 nC
     - 0.921, -0.877 nC
     - 0.899, -0.868 nC
   * - ss_cold
     - 0.030 nC
     - 0.865, -0.872 nC
     - 0.855, -0.875 nC
     - 0.791, -0.764 nC
     - 0.761, -0.746 nC
   * - ff_hot
     - 0.028 nC
     - 1.349, -1.336 nC
     - 1.360, -1.364 nC
     - 1.371, -1.015 nC
     - 1.364, -1.008 nC

Each pair of residuals is from +100 mV and -100 mV. The specification holds
the model to 0.5 nC at tt only, and the other corners agree as closely.

The noise of a frame's sample is an estimate from .noise and kT/C, since
ngspice has no periodic noise analysis and its devices make no noise in a
transient: 0.098 mV rms at the electrode at tt, of which 0.078 mV is the
subtractor's noise integrated to 1 GHz, 0.059 mV kT/C of the CDS capacitors
and 0.0017 mV kT/C of the hold capacitor (``signoff sim signoff/jalstim.toml
noise --corner tt``, run by ``make long-train`` on 81297bd).

``make long-train`` runs the model for 10,000 frames at each current, one
channel for each of the 400 dead-zone samples of ``make mismatch``, with that
noise. On 81297bd the largest residual after the sixth frame was 1.70 nC at
200 uA and 1.66 nC at 1 mA, and the 99.9th percentile 1.56 and 1.57 nC. A
channel drifts by the bridge's own charge each frame until the difference
crosses its threshold, and is then balanced back, so the residual stays
within its threshold times 100 nF.

Mismatch
--------

.. image:: plots/mismatch.png

The dead-zone thresholds come from ``make mismatch``, 200 samples at each of
seeds 1 and 2 on the whole circuit at tt (run on d6c2798, whose circuits and
dead-zone deck are those of 81297bd). The upper threshold spans 10.94 to
16.56 mV (seed 1) and 11.06 to 16.19 mV (seed 2), the lower 11.19 to 16.44 mV
and 11.56 to 17.06 mV, with means within 0.03 mV of 14 mV and 0.92 to
1.05 mV rms. Every sample lies within the specification's 8 to 20 mV
without trimming.

The balance transconductance under mismatch comes from the engine bench with
30 samples at tt (``signoff sim signoff/jalstim.toml engine --corner tt
--samples 30``, in ``make plots`` on 81297bd): 1.868 to 2.051 uA/mV over
both signs, mean 1.950 uA/mV and 1.8% rms.

Corner crossings
----------------

``make crossings`` ran each block's shortest bench at six crossings of the
specification's ranges (slow and cold at high supply, fast and hot at low
supply, and the resistor and capacitor corners against the transistors).
Every run completed and every block figure stayed within its budget. The
hold's droop at the smallest balance current, which missed its budget at ff,
70 C and 4.5 V on the first release (5.37% on the schematic), reads 1.33 to
1.92% over the crossings since its step compensation no longer follows VDDA.
The whole circuit at that crossing is held by the project row
droop_low_supply. doc/design_notes.rst has the full table, and the trips of
the supply monitor against the shifters' lowest working VDD at every corner
and crossing.

Power
-----

The power row counts the balance path: VDDA (subtractor, comparator, hold,
the hold's VCASN line, the five engine level shifters and the IBIAS mirror
output that feeds the subtractor) and the IP's own VDD, averaged over one
frame with the balance acting and one idle frame, the larger of the two. At
tt with IREF at 10 uA the CI run of 81297bd gave 10.0 uW acting and 9.89 uW
idle, within the specification's 16 uW. The bridge's own bias (its VCASS
line, three level shifters, switch gate charge and the part of vddok on VDDH)
is 4.53 uW, and is not part of the balance path. vddok's detector runs from
VDD and counts in the power row. The published design reports 6.36 uW (H. A.
Yiğit et al., Section III).

Drawn blocks
------------

The subtractor, comparator and hold are drawn by Magic Tcl scripts in
layout/ from the kit's device generators, with the input pair and the copier
in common centroid with dummies and the MIM capacitors in guard rings. Each
passes DRC with no error and LVS against its schematic, and the whole-circuit
benches simulate them as extracted (capacitance only).

.. list-table:: Drawn blocks, from the CI run of 81297bd
   :header-rows: 1

   * - Block
     - Area
     - Own row at three corners
   * - subtractor
     - 46,861 um^2
     - transconductance, 30 to 50 nA/mV
   * - comparator
     - 22,172 um^2
     - decision_time, at most 5 us
   * - hold
     - 20,208 um^2
     - copy_error_small, at most 3%

The hold's configuration also holds copy_error_small at the crossing ff,
70 C, 4.5 V (copy_error_small_low_supply), where the first release read 3.56%
while its step compensation followed VDDA.

.. image:: plots/layout_subtractor.png
.. image:: plots/layout_comparator.png
.. image:: plots/layout_hold.png

Plots
-----

.. image:: plots/balance_charge.png

Balance charge of one phase against the electrode difference at each corner,
from the table deck of the model bench. The shaded band is the dead zone at
ff_hot.

.. image:: plots/residual_train.png

Six cycles from +100 and -100 mV at each current at tt, the whole circuit as
lines and the model's frame-by-frame prediction as circles.

Sequencer
---------

The sequencer is checked in Icarus by two testbenches in benches/logic, run
by the logic bench of signoff/jalstim.toml.

- The self-checking testbench compares every output at four points of every
  tick of 13 frames with a reference model written from the frame table. It
  moves up and dn just before, at and just after the synchroniser's load
  edges and in ticks where they must be ignored, changes bal_en in mid-frame
  and inside both phases, and checks that rst falls at a falling clock edge
  5 us before cmp rises and is never high with cmp, and that every inj edge
  falls on an edge of its phase. It asserts rst_n in every tick of a frame,
  for one tick and for 16 ticks or more, drops vdd_ok in five ticks, and
  releases rst_n and por_n from 3 ns before to 3 ns after a clock edge,
  checking that no pulse is ever cut, that phases come in pairs and that
  tick 0 follows each release at the third edge.
- The reset test starts from unknown state, with the inputs unknown outside
  the window in which the synchroniser loads them, and counts any unknown or
  floating output after reset over three frames.

The stock OpenROAD flow of the sky130hd cell library (flow/config.mk,
flow/sequencer.sdc, run by jalstim/flow.py) places and routes the sequencer
in an 80 by 80 um die with the slow and fast corners (ss, 100 C, 1.60 V and
ff, -40 C, 1.95 V) and a 5% derate on cell and net delays. The asynchronous
inputs (up, dn, bal_en, rst_n, vdd_ok and por_n) are held to 2 ns to their first flop
instead of a clocked check, which sets the setup slack at the slow corner.

In the CI run of 81297bd the self-checking testbench counted no failure and
the reset test no unknown output. The flow routed the sequencer with no
routing or antenna violation, with setup slacks of 0.688 ns (slow) and
1.648 ns (fast) and hold slacks of 0.869 ns (slow) and 0.238 ns (fast).

Changes from the published design
---------------------------------

jalstim follows the synchronous charge balance of H. A. Yiğit et al., "Charge
Balance Circuit for Constant Current Neural Stimulation with Less than 8 nC
Residual Charge", Section II: sample the electrode difference before the
pulse, decide against a threshold, and add a proportional current to the
phase that reduces the residual. Four things changed, and why:

- **5 V compliance on g5v0d10v5 devices instead of 10 V.** These devices
  take 5 V on the gate, and the bridge's switch gates swing the whole supply,
  so the supply and with it the compliance is 5 V. At 1 mA the 2 kOhm
  electrode takes 2 V and its capacitor 0.5 V in a phase, which still leaves
  room for the switches, the sink and the balance branch at 4.5 V.
- **A CDS front end instead of buffered electrode voltages.** The published
  design buffers both electrode voltages with rail-to-rail folded-cascode
  amplifiers, divides them by three into its 3.3 V domain and lets a
  comparator order the subtractor's inputs. Here two MIM capacitors store
  ELCOM on their bottom plates and VB on their top plates, so the pair sees
  only the difference, at a fixed low common mode over the whole 0.5 to 3 V
  electrode range. No amplifier runs continuously, and the rectifier after
  the pair gives the magnitude for both signs.
- **A current copier instead of a held op-amp voltage.** The published design
  buffers the subtractor's output voltage with an op-amp and samples it onto
  the balance transistor's gate. Here the subtractor's current flows into a
  diode-connected copier whose gate is then held on a 4 pF MIM capacitor, so
  the balance current is a mirror of that current by 50 with no amplifier and
  no voltage-to-current matching of two devices.
- **Every analog node on the 5 V rail.** The published design ran its control
  part from 3.3 V. Here the 1.8 V rail is shared with the digital controller,
  so a 50 mVpp ripple on it must not move the balance. Only logic and
  level-shifter inputs use it. The ripple row measures the result.
