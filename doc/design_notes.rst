Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix that is now in the files. Block figures come from the block benches in
benches/blocks (``make blocks CORNER=...``), whole-circuit figures from the
benches named in signoff/jalstim.toml.

Stimulator and level shifters
-----------------------------

- **Mirror ratio off at the corners.** One wide sink instance (nf=200) against
  a 10 um input gave +1.3% at ss_cold and -1.0% at ff_hot, because the kit's
  threshold adjustment follows each instance's total width, not its finger
  width. The sink now repeats the input's unit instance 100 times, and the
  ratio error is under 0.02% at every corner (hbridge_block).
- **Input cascode in triode.** VCASN sits about two thresholds up for the
  hold block, which left only 0.17 V across the input cascode. The cascode was
  made weak (W 5 L 2 a unit) and the mirror L 2, so the mirror drain sits at
  0.36 to 0.59 V over the corners.
- **VCASN above range.** Two diodes at the full IREF gave 1.92 V at 10 uA.
  Feeding them IREF/4 through a PMOS mirror brought VCASN to 1.56 to 1.75 V
  at tt (hbridge_block, 2 and 10 uA).
- **vddok detector starved.** A stack of three PMOS diodes gave 29 pA and
  OFF rose only at VDD = 0.44 V. Two diodes give about 1 nA and a trip near
  1 V.
- **IREF's parallel resistance.** The 100 MOhm that the benches put across the
  IREF source adds about 45 nA, which is +2.1 to 2.4% of the phase charge at
  2 uA (hbridge_block). It is counted in charge_error_pct and leaves half of
  the 5% margin.

Subtractor and comparator
-------------------------

- **G far under target.** A W 40 L 5 pair at 6 uA ran in strong inversion, so
  its 2/gm alone was about 36 kOhm and G came out at 16 nA/mV. The pair is
  now W 160 L 1.25 (still 200 um^2) in moderate inversion, with 8 uA a side
  and 0.6 kOhm of degeneration a side.
- **Rectifier output at zero input.** Comparing copies of each pair current
  against I0 copies from the bias line read 950 nA at zero difference, because
  the copies sat at different drain voltages. I0 is now rebuilt from the
  pair's own currents, (IA + IB)/4, with every copy near VDDA - Vsg, and the
  I0 copies are 2.5% wide. The zero reading is 37 nA at tt.
- **Gain of 10 put the pair in triode.** With VB at 1.45 V and 8 uA a side,
  128 kOhm loads lifted the drains to the sources at full signal. The gain is
  6.7 (77 kOhm) and the comparator's threshold resistor was scaled to match.
- **Pair transconductance dominates G.** The 2/gm term is about 90% of the
  degeneration, not the planned 4%, because a resistor large enough to
  dominate would leave too little linear range at the 0.6 CDS attenuation.
  Over corners this partly cancels the resistor corner (+5% at ss_cold,
  -7% at ff_hot in subtractor_block).
- **Dead zone under mismatch.** In deadzone_block the threshold spread is
  about 2.8 mV rms at the electrode, against 1.6 mV planned, and 30 samples
  at tt gave thresholds from 7.0 to 22.0 mV. The input pair's offset divided
  by the CDS attenuation (gate capacitance against 1 pF) is the likely main
  part. The whole-circuit deadzone bench, 30 fixed-seed samples at tt with
  real shifter edges, gives 9.5 to 17.8 mV and 10.5 to 19.5 mV, so both rows
  are met, the lower one with 0.5 mV to spare. We did not break the spread
  down by device.
- **Comparator output glitch in tick 0.** At ff_hot UP and DN pulse for about
  90 ns while the bias comes up, before cmp rises. The sequencer reads them
  only at the end of tick 2, so the frame is not affected. It stays open.

Hold
----

- **Inj step of 1.5 to 2.4%.** When inj closes, the balance drain leaves 0 V
  and the array moves from triode to saturation, giving up about a third of
  its channel charge onto the hold node, more than the overlap capacitance
  alone. An NMOS with its gate on the hold node and source and drain on INJB
  takes that charge back as INJB falls, leaving 0.1 to 0.3% at tt
  (hold_block). Its area
  follows the array's and must be resized with the balance unit.
- **Balance unit too close to threshold.** A W 0.42 L 1.2 unit ran at
  Vov 0.10 V at 0.31 uA. L 2.8 gives 0.19 V.
- **nf does not copy a unit.** A single W 21 nf 50 balance device drew 5 to
  20% off 50 single units for the same width reason as the sink. The array is
  50 repeated instances.
- **Sample-switch leakage at 70 C.** With the diode emptied after tick 2,
  subthreshold leakage through a W 0.84 L 0.5 switch cost 0.6% in 48 us. The
  switch is W 0.42 L 1 (about 0.1%).
- **Output moved with SNK.** With an L 0.5 cascode the droop reached 2.2% at
  SNK 4.3 V. The cascode is L 1.
- **First sample from an empty hold capacitor.** At 0.31 uA the diode charges
  4 pF by only 0.78 V in tick 1 against a settled 1.0 V, so the first frame
  after power-up gives too little balance at the smallest currents. Every
  later frame starts from the previous frame's value. This is open.

Budgets of the plan
-------------------

Four budget lines of the plan did not survive the first cut. They are kept
here because they explain sizes in the circuits, and none of them is a row.

- **Pair gm term.** The plan gave the pair's own transconductance 4% of G.
  With a linear range to about 150 mV behind a CDS attenuation of 0.6, the
  pair's 2/gm is about 90% of the degeneration, so G follows the pair's bias
  and temperature.
- **Offset budget.** The 1.5 mV rms budget left out the CDS attenuation (about
  0.6 with a 200 um^2 pair on 1 pF), which doubles the pair's share at the
  electrode.
- **Inj step.** The plan counted only the overlap capacitance of the balance
  array. Its released channel charge is the larger part, and the hold block
  cancels it with a device on INJB.
- **Copier settling.** The plan's settling held only when the previous frame
  left the hold capacitor charged.

Sequencer and benches
---------------------

- **Unknown state after reset.** The sequencer's asynchronous reset sees no
  edge when rst_n starts low at time 0, so the counter stayed unknown in
  Icarus and in d_cosim. The benches drive rst_n high, low at 1 us and high
  again at 22 us, between clock edges.
- **A second transient hangs d_cosim.** Re-running tran in one deck with the
  sequencer in the loop never returned, so every bench is one transient that
  visits its cases frame by frame, and the electrode preset sets each frame's
  difference during the idle ticks before it.
- **Time reversal in the Icarus shim.** With a 1 us print step ngspice rolled
  back a rejected step past a digital event and the run stopped with an
  error. The benches keep a 100 ns step.
- **Frames at twice their rate under ripple.** With the bench clock passed
  through a kit buffer and an adc_bridge into d_cosim, the frame counter ran
  at twice its rate while the 20 MHz ripple was on, and the ripple bench read
  a shift of 159% from frames with 25 us phases. A deck with only the clock
  path and the sequencer showed the same, and with the clock from a digital
  source it did not. The most likely cause is that ngspice rejects many time
  steps under the ripple and a bridged clock edge reaches Icarus again when
  the step is redone. The sequencer's clock is now an XSPICE digital source
  (build/rtl/clock.vec, written by jalstim/clock.py), the outputs still reach
  the stimulator through kit buffers, and every measurement voids a frame
  whose phases, gap or hold-to-phase time differ from the frame table by more
  than 1 us.
- **Ripple frames at two currents.** The ripple deck first stepped IREF a
  frame late, so its second group compared a 200 uA frame with 1 mA frames
  and read a shift of 91%. The deck steps IREF before frame 4, and the
  measurement now refuses a group whose frames carry different stimulation
  charge on their non-injecting phase.
- **Probe currents ring.** Under the trapezoidal rule the balance and IABS
  probe currents alternated by up to 30% from one time step to the next, and
  a droop read at single points gave 14% at ff_hot. The droop deck uses Gear
  integration and the measurement averages both currents over 1 us, which
  gives 0.37% at ff_hot. Phase charges are integrals and were not affected.
- **A node named ne.** ngspice read ``v(ne)`` in a wrdata list as the
  not-equal operator. The electrode's capacitor node is ncap.
