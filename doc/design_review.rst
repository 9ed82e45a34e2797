Design review
=============

The plan was reviewed before any circuit was drawn, against the specification
and the locked limits only. Each finding below was worked through a concrete
case and fixed in the plan before the first cut. A second set of cases came
from a later reading of the plan, and the last three rows record those that
held. No limit was eased for any of them. The figures in the failing cases
are the review's own working on the plan, not simulations of these circuits.
The figures that the circuits reach are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The inj edge kicks the held gate. With inj open the balance drain falls
       to 0 V and jumps to SNK (1.1 to 4.3 V) when inj closes, coupling 3.7 to
       21 mV onto the 4 pF hold node, +4% to +30% at the smallest balance current.
     - high
     - A cascode with its gate on VCASN sits between the balance transistor and
       the inj switch. The hold block also cancels the channel charge that the
       balance array releases when its drain leaves 0 V (see the design notes).
     - droop and gm benches, in the frame's own order
   * - The droop bench could not see the real droop. With smp and inj high
       together and IREF = 0, SNK sits near VDDH and the bench reads the wrong
       current.
     - medium
     - The droop bench runs the frame unchanged at 1 mA with injection in
       phase 2 at -20 and -100 mV. The reference is 50 times the IABS probe
       current when smp falls, the end value the balance probe current at the
       end of phase 2.
     - droop bench
   * - gm and the model were measured off the trains' operating point, with
       IREF = 0 pinning the balance drain 0.7 to 1.3 V above its value in a
       1 mA train.
     - medium
     - Balance charge is the injecting phase's charge with bal_en high minus
       a frame with bal_en low, at the row's stimulation current. gm runs at
       200 uA and 1 mA.
     - gm bench, balance_gm row
   * - The CDS reset races the compare switch when rst and cmp change on one
       clock edge, keeping up to 37% of the difference at vcm 3 V, ss_cold.
     - high
     - rst falls on the falling clock edge in mid-tick 0, 5 us before cmp rises.
     - rtl/sequencer.sv (negative-edge clear), gm bench at vcm 3 V
   * - A single-device keeper misses the common-mode range: a PMOS is off at
       0.5 V and an NMOS at 3 V.
     - medium
     - The keeper is a transmission gate. A gm run whose ELCOM misses vcm by
       more than 10 mV when smp falls is void and fails.
     - gm bench at vcm 0.5 and 3 V, test_gm_void_when_elcom_misses_vcm
   * - Level shifters power up in an arbitrary state. With VDD under 0.8 V a
       latched phase switch passes 100 times IREF as DC, 8 nC in 8 us at 1 mA.
     - medium
     - vddok drives OFF on every lsup, which forces the switches open and inj
       low while VDD is absent.
     - startup bench, project row startup (1 nC)
   * - Split VDDA and VDDH forward-bias the input switches by 0.85 V at
       VDDH 5.5 V and VDDA 4.5 V.
     - low
     - VDDA and VDDH are one supply brought out on two pins, as the pin table
       in the README states.
     - every bench ties both to the corner's vddh
   * - The gm stack had no room at ff_hot: resistor corner, mirror and drain
       step gave 2.6 against 2.5 uA/mV.
     - high before the cascode, medium after
     - Cascode of the first finding, nominal centred at 1.95 uA/mV.
     - balance_gm row at ff_hot
   * - Compliance was undercounted: at 4.5 V and 1.3 mA from +150 mV the
       electrode reaches 3.1 V and SNK ends at 1.1 V.
     - low
     - Sink and balance branch sized for SNK down to 1.1 V.
     - residual and function_corners rows at ss_cold
   * - The ripple bench set IREF to 0, which starves VCASN (made from IREF in
       the bridge) and the balance cascode, so a disturbed hold node could
       leave the measured charge almost unchanged.
     - high
     - The ripple bench runs at IREF of 2 and 10 uA and takes the balance
       charge as bal_en high minus bal_en low, with ripple on and off.
     - ripple bench
   * - Signed error figures would pass rows that have only an upper limit,
       for example a sink 15% low in both phases.
     - medium
     - charge_error_pct, shift_pct and droop_pct are magnitudes, each the
       largest over the phases and cases of its bench. residual_error_nc of
       the model is to follow the same rule.
     - tests/test_measure.py (both orders, half current, magnitude cases)
   * - Extracted blocks are never put back into the circuit that the binding
       rows judge, so 0.1 pF of wiring on a CDS top plate could move gm below
       1.5 uA/mV unseen.
     - medium
     - The subtractor, comparator and hold are drawn, and signoff/jalstim.toml
       gives each its layout key, so every whole-circuit bench simulates their
       extracted netlists against the same limits.
     - every row of signoff/jalstim.toml

Review of the first cut
-----------------------

The first transistor-level cut was then read against the specification with
its netlists, benches and results, and the first four cases below were shown
by simulation. Each fix is in the second cut, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The dead zone passed by the draw: deadzone at tt with 30 samples at
       seed 2 gave 9.35 to 20.23 mV upper and 8.58 to 21.90 mV lower, about
       2.5 mV rms a threshold.
     - high
     - Offsets broken down by device. An 800 um^2 pair a side behind 3.2 pF
       CDS caps and cascodes, larger comparator pairs, followers and current
       sources, threshold resistor re-centred. About 1 mV rms a threshold.
     - deadzone_upper and deadzone_lower rows, make mismatch (200 samples at
       seeds 1 and 2, recorded in the design notes)
   * - The dead-zone bench read a static threshold, 900 us after its only
       reset, while the frame decides within 15 us of its reset.
     - medium
     - Each trial is one frame from its own reset, read 20 us after cmp rises,
       and a bisection of such trials brackets each threshold to 0.125 mV.
     - deadzone bench, thresholds tests in tests/test_measure.py
   * - A 1.8 V dip in phase 1 left 20 nC: VDD at 0 for 20 us at 1 mA cut phase
       1 to 30.3 nC against 50.3 nC in phase 2, while the startup row counted
       only charge outside the phases.
     - medium
     - The balance removes it in two frames, so no circuit change was needed.
       The startup bench prints the residual two frames after the dip.
     - project row dip_residual (8 nC, every corner)
   * - The copier barely charged in the first frame after power-up: -96% at
       0.31 uA at tt, and -6.2% in the second frame at ss, 70 C and 5.5 V.
     - medium
     - A replica of seven copier units on IPRE precharges the hold node in
       tick 0, so tracking starts near the smallest level in every frame.
     - project row first_frame_error_pct (5%, every corner, engine bench)
   * - Copier mismatch was never in a row: 30 samples spread the copy ratio
       from 44.8 to 53.6 at 0.78 uA.
     - medium
     - Copier unit W 0.7 L 10 (7 um^2), its share of the gm spread 0.8% rms.
     - project row gm_mismatch (1.5 to 2.5 uA/mV, 30 samples at tt, engine
       bench)
   * - The droop bench missed its worst case: never at the smallest balance
       current, and it read the first frame after power-up.
     - medium
     - Cases at -18, -20 and -100 mV, each read on a frame after a settled one
       at the same case.
     - droop row, droop tests in tests/test_measure.py
   * - The ripple bench covered only phase 1, so the phase-2 injection with its
       130 us hold never saw ripple.
     - medium
     - Cases at +40 and -40 mV, ripple from tick 0 through the injecting
       phase, and through both phases in the reference frame. A run is void
       if any tick misses 40 mVpp.
     - ripple row at tt and ss_cold
   * - Power left out bias that the balance path needs: IBIAS was shunted to
       VSS while idle (5.3 of 13.4 uW) and the VCASN generator drew 1.25 IREF
       from VDDH (about 62 uW at 10 uA) in no figure.
     - medium
     - IBIAS and IREF come from mirror outputs in the fixture and the
       subtractor opens IBIAS with EN low. The cascode bias lines take IREF/20
       and IREF/40, and the power bench prints power_bridge_bias_uw.
     - power row, power bench figures power_bridge_bias_uw and
       power_vdda_acting_uw
   * - The 100 MOhm across the bench IREF source added 2.1 to 2.4% of phase
       charge at 2 uA.
     - low
     - IREF from a cascoded PMOS mirror output in the fixture.
     - function_corners row
   * - bal_en acted within a phase, since inj was combinational on it.
     - low
     - bal_en is registered with the decision and acts on whole frames only.
     - rtl/sequencer.sv; the sequencer bench of the later work
   * - The pending list held plan notes, and the README's set-up needed three
       commands.
     - low
     - Plan notes moved to the design notes. make sim and make test build
       what they use.
     - signoff/pending, .ci/run on a clean clone
   * - CI took 33 minutes against the 30 minute aim, before any layout.
     - medium
     - Sink as the unit instance with m=100 (one mismatch draw for a sink that
       both phases share), and the longest benches first in the lock. The
       extracted blocks then pushed the ripple bench past its time-out, which
       the review of the second cut below takes up.
     - whole .ci/run, timed in the README

Review of the second cut
------------------------

The second cut changed the architecture (front-end cascodes and IPRE, the
hold's precharge replica, two cascode bias lines in the bridge, bal_en
registered), so it was reviewed again against the specification and the plan,
with the netlists, benches and the results of a whole signoff run of that
commit. The reviewer ran block benches at single corners and scratch decks
to show each case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ripple row could not be judged: on the extracted blocks both ripple
       runs were still going when their 30 minute time-out ended them, so the
       spec check failed and took 30 minutes on its own.
     - high
     - Breakpoints 20 ns ahead of every clock edge, so that a step that
       reaches an edge stays short and is not rejected after d_cosim has
       taken it. The decks then let the step grow to 1 us in the idle ticks,
       every whole-circuit bench runs on KLU, and the ripple bench runs its
       two stimulation currents as two ngspice runs side by side.
     - ripple row, whole .ci/run timed in the README
   * - The hold block's own row copy_error_small (3%) is missed on the
       extracted hold at the crossing ff, 70 C, VDDA 4.5 V: 3.56% at 0.31 uA,
       because the step compensation is driven by INJB, whose swing is VDDA.
     - medium
     - Not mended yet. The block figure is listed in signoff/pending. The
       whole circuit at that crossing is held by the project row
       droop_low_supply (3.48% of 5%).
     - signoff/pending, droop_low_supply row
   * - power_uw left out the VCASN line, which biases only the balance path
       but drew from VDDH and so counted as bridge bias (about 2.2 uW at
       10 uA).
     - low
     - The VCASN mirror draws from VDDA, so power_uw counts it.
     - power row, power_bridge_bias_uw
   * - The design notes said that VCASN moves by at most 50 mV after the phase
       edges, but hbridge_block showed 150 mV (tt) to 264 mV (ff_hot), and
       with the hold's cascode as the load each inj edge kicks it by +0.99 and
       -0.60 V at 2 uA. The engine bench made VCASN about ten times stiffer
       than the chip's IREF/40 line, which read gm 0.3 to 0.9% high.
     - low
     - Notes corrected. The engine bench uses the IREF/40 line. hbridge_block
       still loads VCASN with a bare 0.3 pF, and its swing figure is only a
       bridge figure, because the whole-circuit benches carry the real load.
     - engine bench (gm_mismatch, first_frame_error_pct)
   * - The README's results still described the first cut.
     - low
     - Results table rewritten from the whole CI run of the final commit.
     - README

Points that the reviewer checked and found sound: the VCASN line holds
within 0.1 mV through the body of each phase (hbridge_block at ff_hot), the
sink's ratio error at SNK 1.1 V is 0.034% (ff_hot), 1 mA rather than 200 uA
is the droop's worst stimulation current (hold_block swept over SNK and
VCASN), the passive crossings leave the extracted hold at 1.34 and 2.11%
droop (tt and ss with res and cap low), the first-frame error is 0.02 to
0.19% over the corners, and bal_en registered at tick 2 leaves every
bal_en-low frame whole.

Review of the finished design
-----------------------------

The first release, with every configuration in SIGNOFF PASS, was read again
with its netlists, extractions and benches, and whole-circuit and block decks
were run at one corner to show each case. The two findings and the three open
items of the pending list were then repaired, each at its cause, and no limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sag of VDD latched a phase switch on. At ss_cold with IREF 10 uA,
       VDD falling from 1.62 to 0.88 V in phase 1 and held for 420 us left
       PH1's shifter on with its input low and OFF low, 1 mA of DC, -359 nC at
       the end of the sag. The shifters stopped following below about 0.95 V,
       while vddok tripped at 0.81 V and followed VDDH.
     - high
     - vddok compares VDD with a reference of its own (a thin PMOS drop and a
       thick NMOS drop on a native device's current), so its falling trip is
       1.198 to 1.221 V at every corner and crossing and does not move with
       VDDH. The shifters have weaker latch loads and wider pull-downs and
       work down to 0.60 to 0.84 V. A second level about 250 mV higher gives
       VDD_OK to the sequencer, which then ends its frames between pulses, so
       a slow sag never cuts a pulse in half.
     - project rows sag_charge and sag_residual (every corner), sag_block at
       every corner and crossing (design notes), planted fault
       shifter_off_wrong_side
   * - A reset in phase 1 left half a pulse: rst_n low for 17 us in phase 1
       at tt and 1 mA stopped phase 1 at -45.1 nC and dropped phase 2, 10.0 nC
       two frames later.
     - medium
     - The power-up reset is a port of its own, por_n, which acts at once.
       rst_n is synchronised and stops the frame only from the end of tick 15,
       never between phase 1 and phase 2.
     - project row reset_residual (every corner), sequencer bench (rst_n in
       every tick), planted fault reset_stops_any_tick
   * - The extracted hold read 3.56% against its own 3% at ff, 70 C and VDDA
       4.5 V, because the step compensation was driven by INJB, whose swing is
       VDDA.
     - medium
     - The compensation units swing between the copier diode's drain level,
       sampled with smp, and 0 V, switched by INJ inside the block, so they see
       the array's own drain swing and no supply.
     - hold configuration, row copy_error_small_low_supply (ff_hot, 70 C,
       4.5 V)
   * - rst_n was released with no reset synchroniser, so a release near a
       clock edge could take the flops out of reset a cycle apart.
     - low
     - por_n leaves reset through a two-flop reset synchroniser and rst_n
       through a two-flop synchroniser.
     - sequencer bench (releases from 3 ns before to 3 ns after an edge)
   * - inj was combinational on flops that load at the edge where ph1 rises,
       so a changed decision could give a pulse as long as a clock-to-Q skew.
     - low
     - inj is a flop loaded with the values that the phase and decision flops
       take at the same edge.
     - sequencer bench (every inj edge on a phase edge)
   * - CI logs did not show what was still open, and the last whole run took
       166 CPU minutes against 150. With the sag and reset benches added, a
       whole run of 4c756f8 took 175.
     - medium
     - make test ends by printing signoff/pending. The decks guard only the
       clock edges of ticks 99 to 17, where the outputs switch, with one
       breakpoint 20 ns ahead of each. The gm bench drops its bal_en-low
       frames, whose charge cancels in the slope between two injecting frames
       of one sign at the row's stimulation current. CI runs the ripple bench's
       200 uA group, which read the larger shift at both corners, and make
       ripple-currents runs the 1 mA group beside it, with its results in the
       design notes.
     - whole .ci/run, timed in the README; make ripple-currents
   * - ff, 70 C, 1.62 V: VDD_OK never rose in 6 of 240 mismatch samples
       (level 47 mV rms).
     - high
     - Warning devices sized by their share of the spread (9 mV rms) and
       recentred.
     - rows warning_rise, warning_rise_low_supply
