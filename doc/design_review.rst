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
     - Not built yet. The layouts of the subtractor, comparator and hold must
       come with a configuration whose top level uses the extracted blocks and
       runs the gm, ripple, droop and train benches against the same limits.
     - pending list (layout rows)
