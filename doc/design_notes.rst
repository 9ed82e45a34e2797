Design notes
============

Each entry is a failure met while building the first and second cuts, with
its cause and the fix that is now in the files. Block figures come from the block benches in
benches/blocks (``make blocks CORNER=...``), whole-circuit figures from the
benches named in signoff/jalstim.toml.

Stimulator and level shifters
-----------------------------

- **Mirror ratio off at the corners.** One wide sink instance (nf=200) against
  a 10 um input gave +1.3% at ss_cold and -1.0% at ff_hot, because the kit's
  threshold adjustment follows each instance's total width, not its finger
  width. The sink is now the input's unit instance with m=100 (first cut: 100
  repeated instances), and the ratio error is 0.0065% at 2 uA and 0.0050% at
  10 uA at tt (hbridge_block). Both phases share that sink, so the one
  mismatch draw of m=100 moves both amplitudes together and no row.
- **Input cascode in triode.** VCASN sits about two thresholds up for the
  hold block, which left only 0.17 V across the input cascode. The cascode was
  made weak (W 5 L 2 a unit) and the mirror L 2, so the mirror drain sits at
  0.36 to 0.59 V over the corners.
- **VCASN above range.** Two diodes at the full IREF gave 1.92 V at 10 uA.
  Feeding them IREF/4 through a PMOS mirror brought VCASN to 1.56 to 1.75 V
  at tt (hbridge_block, 2 and 10 uA).
- **Bias that no figure counted.** The IREF/4 generator drew 1.25 IREF from
  VDDH in every tick, about 62 uW at 10 uA. The sink's line now takes IREF/20
  and the hold's line IREF/40, each through its own PMOS mirror into diodes
  scaled to the same current density, and power_bridge_bias_uw read 6.7 uW
  at 10 uA (power bench, tt), 4.5 uW once the hold's line moved to VDDA (see
  below). VCASN is 1.54 and 1.72 V at 2 and 10 uA.
- **Sink kicks on the cascode bias.** With one line for the sink and the hold,
  the sink's cascodes moved VCASN between 0.93 and 2.59 V at 2 uA at the phase
  edges, and the weak generator took up to 20 us to recover, so the hold's
  balance cascode saw it during injection. The hold now has a line of its
  own. In hbridge_block, where VCASN carries only a 0.3 pF gate load, it
  sits within 0.1 mV through the body of each phase and swings 150 mV (tt)
  to 264 mV (ff_hot) just after the phases end, back within 2 mV by the next
  phase. The sink's own line still starts phase 2 at 1.27 V instead of
  1.54 V, which the phase charge figures include.
- **inj edges kick VCASN.** With the hold's balance cascode switched by inj
  as the load, a scratch run of the engine bench at 2 uA showed each inj
  closing kick VCASN by +0.99 V and each opening by -0.60 V, back within
  5 mV after 1.3 us and 8.9 us. The engine bench first made VCASN from IREF/4
  into wide diodes, about ten times stiffer than the chip's IREF/40 line, and
  read gm 0.3% (10 uA) and 0.9% (2 uA) lower than with the real line. The
  engine bench now uses the IREF/40 line. The whole-circuit benches always
  had the real line and load.
- **The hold's line counted as bridge bias.** VCASN biases only the balance
  path, but its mirror drew from VDDH, so power_bridge_bias_uw carried it
  and power_uw did not (about 2.2 uW at 10 uA). Its mirror now draws from
  VDDA and counts in power_uw.
- **vddok detector starved.** A stack of three PMOS diodes gave 29 pA and
  OFF rose only at VDD = 0.44 V. Two diodes gave about 1 nA and a trip near
  1 V. That detector has since been replaced (see the sag entry below).
- **IREF's parallel resistance.** The 100 MOhm that the first-cut benches put
  across the IREF source added about 45 nA, +2.1 to 2.4% of the phase charge
  at 2 uA. The fixture now feeds IREF and IBIAS from cascoded PMOS mirror
  outputs, and function_corners at 200 uA went from 2.84% to 0.78% at tt.
  The same resistor had added about 4% to IBIAS, so gm fell by about 2% when
  it went.
- **Dip of the core rail in phase 1.** VDD at 0 for 20 us in phase 1 at 1 mA
  cuts phase 1 to 30.2 nC against a full phase 2, 200 mV on the electrode,
  while the startup row counted only charge outside the phases. The balance
  removes it in two frames without a design change: the first frame after
  the dip is saturated and removes 16.2 nC, and the residual two frames after
  the dip is 0.10 nC at tt (startup bench, dip_residual row).
- **Shifters latched through a sag of the core rail.** A run of the whole
  circuit at ss_cold (VDDH 4.5 V, IREF 10 uA, vcm 1.75 V) let VDD fall from
  1.62 to 0.88 V in 40 us during phase 1 and stay there for 420 us while the
  controller kept clocking. The PH1 shifter held OUT at 4.5 V after ph1 fell
  and OFF stayed low, so the electrode carried 1 mA through the sag
  (-359 nC). At ss and 0 C the shifters' pull-downs no longer beat their
  W 0.6 L 2 latch loads below 0.98 V, while vddok raised OFF only under
  0.82 V at VDDH 4.5 V (1.08 V at 5.5 V), because its latch load was a PMOS
  driven from VDDH. These two levels come from an early version of sag_block
  run on the cells of 69a8732 (``signoff sim benches/blocks/blocks.toml
  sag_block --corner ss_cold``).
  The fix has two parts. vddok now takes its trip from VDD alone. A thin PMOS
  diode over a zero-Vgs native device sets REF, and LOW falls once a thick
  NMOS on REF outruns three mirror units, that is once VDD exceeds a thin
  PMOS drop plus a thick NMOS drop. The native current is lowest where the
  thresholds are highest (ss, 0 C), so the falling trip stays within 1.198
  to 1.221 V over every corner. GOOD and BAD swing a full VDD at the trip
  and set a latch on VDDH as a shifter's input does, so VDDH does not move
  the trip. Four more mirror units join while VDD is low, which gives 56 to
  87 mV of hysteresis. The shifters' latch loads are now W 0.42 L 8 (7 to
  12 uA) and their pull-downs twice as wide, so with 3 pF loads they follow
  their input down to 0.84 V at ss and 0 C. Their worst delay rose from
  7.8 to 21.9 ns (ss_rc_low), well inside 300 ns, and the phase error of
  hbridge_block at 2 uA and tt moved from 0.778 to 0.762% (``signoff sim
  benches/blocks/blocks.toml hbridge_block --corner tt`` on 69a8732 and
  5222063). The crossings section has the figures of every corner.
- **Detector mirror at a quarter of its ratio.** The first version of the
  new detector mirrored the W 0.42 diode into one W 0.84 device, which gave
  about a quarter of the planned current at ss and 0 C, because the kit's
  narrow-width threshold shift differs between the two widths. In the
  0.88 V sag of sag_block OFF then rose only at the bottom of the sag
  (sag_off_vdd_v 0.88 V at ss_cold). Every mirror device is now made of
  fingers of the unit width, and OFF rises at 1.076 V in the same sag.
- **Collapse answered late.** The path that clears the latch when VDD falls
  to 0 faster than the detector can follow first charged the latch node SUP
  straight from its diode stack, and OFF rose 1.2 us after the start of
  the 1 us fall in vddok_block at ss_cold, against 0.98 us in the first cut.
  The stack now lifts a small node, DET, which clears the latch through an
  NMOS. The response is 0.80 us at ss_cold and 0.60 us at tt and ff_hot
  (first cut 0.98, 0.64 and 0.50 us), from ``signoff sim
  benches/blocks/blocks.toml vddok_block --corner C`` on 5222063 and
  69a8732. DET's own trip follows VDDH but lies
  well under the falling trip, so the falling trip is the same at VDDH 4.5
  and 5.5 V. The core inverters of vddok are L 0.5, because minimum-length
  devices leaked tens of nanoamperes at ff and 70 C.
- **OFF released after a step of VDD under the trip.** REF follows VDD
  through the mirror's gate capacitance, so after VDD steps from 0 to a level
  under the trip REF sits high until the native current pulls it down, and
  OFF falls meanwhile. In vddok_block a step to 1.1 V in 100 ns lets OFF fall
  for 12.4 us at ss_cold, 1.9 us at tt and 0.19 us at ff_hot
  (step_off_low_us, vddok_block on 5222063), after which OFF is high again
  (step_off_end_v). A 20 fF
  MIM from REF to VDD, tried to hold REF on a falling VDD, made this window
  several times longer and was removed, since REF follows a sag without it.
  The shifters follow their inputs at 1.1 V at every corner. OK stays low
  through the step at every corner (step_ok_high_us is 0, vddok_block on
  a76f500), because the warning's sense needs a native drop more than the
  trip's, which WREF does not reach after the step.
- **Pulses cut by a slow sag of the core rail.** When VDD falls at about
  1.5 mV/us through the falling trip during a pulse, OFF opens the switches
  wherever the pulse stands. A cut near the end of phase 1, or in the 10 us
  gap before phase 2, leaves up to 50 nC on the electrode. The balance
  removes at most about 15 nC a frame, so two frames after the rail recovers
  the residual would still be above 8 nC. vddok now gives the sequencer an
  early warning, OK, which is high while VDD lies above a second level W and
  low whenever OFF is high. The sequencer treats a low OK like its controller
  reset, so the frame in progress runs to the end of its phase 2 and no new
  frame starts. A pulse lasts 110 us plus up to 5 us of synchroniser delay,
  in which VDD falls by 173 mV, so W falling must lie at least that far
  above the falling trip. We keep 200 mV, and W rising must lie at least
  40 mV under 1.595 V, the trough of 50 mVpp ripple on 1.62 V.

  W comes from a second detector of the trip's kind. A copy of the reference
  branch (WREF) drives three mirror units into WLOW against a thick NMOS of
  twice xsense's length, whose source sits on a native device with its gate
  on its drain (W 0.42, L 7). WLOW falls once VDD covers a thin PMOS drop, a
  thick NMOS drop and the native drop. That drop is a native device carrying
  a multiple of a native current, so it moves little over the corners, and W
  falling lies 230 to 261 mV above the falling trip. One more mirror unit
  joins while WGOOD is low, which gives 47 to 92 mV of hysteresis. OK is the
  NOR of WBAD and OFF, with thick-oxide devices on OFF, so it is held low
  while OFF is high even where VDD is too low for the warning's inverters.
  OK drives 10 fF and a minimum core inverter in both benches. The levels at
  every corner are in the sag table of the crossings section. In
  vddok_block, where VDD ramps at 9 mV/us, OK rises at 1.531 to 1.587 V and
  falls at 1.326 to 1.470 V, since WLOW lags the faster ramp most at ss and
  0 C. There OK stays under 1.1 mV while OFF is high, at power-up and
  through the 20 us dip, and rises 0.55 to 1.20 us after VDD returns from
  the dip (ok_while_off_max_v and ok_release_us, ``signoff sim
  benches/blocks/blocks.toml vddok_block --corner C`` and ``make crossings
  CROSSING_BENCHES="sag_block vddok_block"`` on a76f500).

  The monitor's static current with VDD up (static_up_na, vddok_block on
  182bc8a and on a76f500) went from 6.2 to 11.6 nA at tt, from 0.95 to
  1.84 nA at ss_cold and from 54.1 to 91.0 nA at ff_hot, which is also the
  largest of the crossings (ff_rh). The added current is almost all from
  VDD, four native currents for WREF and the mirror. With VDD at 0 the draw
  is unchanged (static_down_na 0.075 nA at tt and 0.61 nA at ff_hot).
- **Warning branch on the trip's reference.** The first warning branch hung
  its four mirror units and its sense gate on REF. On a falling VDD only the
  native current pulls REF down, a fraction of a nanoampere at ss and 0 C,
  and the added gates slowed it. In the 0.88 V sag of sag_block OFF rose at
  0.979 V instead of 1.076 V at ss_cold and at 0.918 V instead of 0.994 V at
  ss_hi, where OK fell no earlier than OFF. The falling trip moved from
  1.198 to 1.1965 V and the margin over the shifters from 363 to 361 mV
  (``signoff sim benches/blocks/blocks.toml sag_block --corner C`` on
  c258938, with C ss_cold and ss_cold_high_supply). The warning now has a
  reference branch of its own, at the cost of one more native current, and
  the trip's figures are within 0.5 mV of those of 5222063 again.
- **Warning level spread by mismatch.** The warning branch ran at
  nanoamperes in devices of 0.2 to 4 um^2, and only nominal devices had
  been simulated. With 240 fixed-seed mismatch samples of the monitor bench
  at ff, 70 C, VDD 1.62 V and VDDH 4.5 V, VDD_OK never rose in 6 samples and
  rose at 1.620 V in one more (``signoff sim`` of benches/monitor.sp on
  713e2ca, the rows warning_rise and warning_rise_low_supply). Scratch
  copies of vddok with mismatch left in one device at a time (60 samples
  at ff and 70 C on a 0.2 mV/us ramp) put 40.8 mV rms on xwref, whose
  threshold sets both WREF and the mirror current, 15.7 mV on the native
  source, 10.9 mV on the mirror, 9.7 mV on the sense, 7.1 mV on the
  hysteresis unit and 5.0 mV on the native drop, 47 mV in all.
  The monitor bench ramps VDD instead of sweeping it in DC, because a DC
  sweep of four monitors at ff and 70 C read 1.538 V for one of them where
  slow ramps of 0.05 to 1 mV/us all read 1.563 V, and it cost about seven
  times the CPU of the 0.2 mV/us ramp (scratch decks on 713e2ca).

  Each device now has area in proportion to its share. Scaling every device
  with its W/L kept (sixteen times the PMOS area, four times the rest) gave
  14.5 mV rms, but the level rose to 1.605 V at ff and 70 C and spread by
  90 mV over the corners, and a longer sense added 17 mV of lag to the
  falling warning in a 1.5 mV/us sag at ss and 0 C, since its gate loads
  WREF. The mirror is therefore half of xwref, the hysteresis unit an
  eighth of the mirror, the native source sixteen units of xsrc so that
  WREF and WLOW keep up with a sag, and the native drop short enough to
  centre the level. The large PMOS gates then coupled WREF up with a VDD
  step, and in vddok_block OK rose for 11.8 us at ss_cold after the step to
  1.1 V. A 0.13 pF MIM from WREF to VSS keeps OK low there at every corner
  and at both supply crossings, and costs 13 mV of warning margin at ss and
  0 C. In the same 240 samples of the monitor bench VDD_OK now rises at
  1.539 to 1.587 V, sd 9.2 mV (on 3ca33b9).

  The price is margin against the trip and current. With nominal devices
  the warning falls 211 mV above the trip at ss_cold in sag_block, against
  230 mV before, and the monitor draws 35.4 nA at tt and 257.7 nA at
  ff_hot, against 11.6 and 91.0 nA (static_up_na, vddok_block on 3ca33b9).
  Raising the level to win the margin back would bring the samples at ff
  and 70 C closer to 1.62 V, about 1.5 mV there for each mV of margin. The
  trip's own spread (sd about 30 mV) is unchanged, so the warning-to-trip
  distance under mismatch is still short of the plan's 195 mV in some
  samples (see Mismatch runs), and that item stays in signoff/pending.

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
- **Dead zone passed by the draw.** In deadzone_block the first cut spread
  each threshold by about 2.4 mV rms at the electrode, and the whole-circuit
  bench at seed 2 read 9.35 to 20.23 mV upper and 8.58 to 21.90 mV lower.
  A sensitivity run (2 mV in series with each gate or resistor, times the
  kit's Pelgrom figures of 12 mV um for the PMOS, 8.2 mV um for the NMOS and
  2.06 % um for res_high_po) gave 2.32 mV rms a threshold, 2.12 of it from
  the subtractor and 2.04 from the pair alone behind its 0.6 attenuation, and
  0.94 from the comparator with its bias chain. The pair is now four units a
  side (800 um^2) behind 3.2 pF CDS caps (attenuation 0.75), the comparator's
  pairs and followers are W 8 L 8 units and its current sources L 16, and the
  same breakdown gives 0.94 mV rms (pair 0.79, xppb 0.18, load diodes and
  followers about 0.15 each, comparator 0.37). deadzone_block with 30 samples
  at seed 2 spread 0.88 and 1.00 mV rms against 2.40 and 2.58 before.
- **Cascode in triode.** With its gate on VSS and its well on the tail node, a
  cascode above the pair needs VON below its threshold and sat in triode, so
  the Miller charge of the drains still reached the floating gates and the
  attenuation stayed at 0.63. The cascodes have their own wells and a bias VC
  of about 0.92 V, and the attenuation is 0.75.
- **Static ramp read the wrong threshold.** The first-cut bench ramped EL for
  900 us after one reset, and the floating top plates leaked over that time,
  so it read 14.0 mV where a frame reads about 12.7 mV. The bench now runs a
  bisection of single frames, each from its own reset and read 20 us after
  cmp rises, and the threshold resistor was re-centred on it.
- **Bench at 240 s a sample.** A 500 ns step limit, KLU and a 10 to 18 mV
  bracket (with a second pass out to 6 or 22 mV only when all trials fall on
  one side) bring it to about 18 s a sample at tt.
- **Comparator decision in 2.9 us.** A larger second-stage PMOS put 128 um^2
  of gate on the first-stage output. W 4 L 2 gives 1.0 to 1.3 us on the
  schematic and 1.8 to 2.7 us extracted, 6 mV past each threshold.
- **Comparator output pulse in tick 0.** Once the tails had an NMOS line of
  their own, the output sinks rose before the first stage and UP and DN
  pulsed full swing for about 0.3 us in tick 0. The sinks are now fed from
  the followers' drains and YU and YD carry 0.1 pF, and UP and DN stay under
  0.6 mV in tick 0 at all three corners, schematic and extracted.
- **IBIAS burned while idle.** The first cut shunted IBIAS to VSS with EN low,
  5.3 of the 13.4 uW at tt. A series switch opens the pin instead, so the
  mirror that feeds it stops (about 10 nA of leakage is left), and the gate
  line is held at 0 so nothing floats.
- **Gate parasitics of the drawn pair.** Routing the floating gates through
  long trunks put 345 fF on each (50 fF gate to gate) and cut G by 5%. Short
  links in the gaps of the pair bring it to 122 fF and G to -1.7% of the
  schematic.
- **Rectifier zero reading after extraction.** Magic extracts every finger as
  a device of its own, while the kit sets the threshold shift from each
  instance's total width. On the extracted netlist IABS at zero difference is
  1 nA at ss_cold and 227 nA at ff_hot against 80 and 104 nA on the
  schematic. The first-cut rectifier drawn the same way gives the same, and
  the gm slope is unchanged. It is kept as it is. At a threshold of 14 mV the
  227 nA is about 40% of the smallest balance current, which the residual
  rows at ff_hot include.
- **Layout scripts.** The generators draw wrongly when ``units microns`` or
  ``snap internal`` is set before they run. ``save`` writes only the top cell,
  so a rerun loaded stale instances and the scripts clear the cell first. MIM
  exits close to the plates broke capm.11 and capm.2b_a, a hard-coded channel
  height put two nets on one track and shorted GA, GB and SB, and metal1
  bars narrower than the via pads left notches.

Hold
----

- **Inj step of 1.5 to 2.4%.** When inj closes, the balance drain leaves 0 V
  and the array moves from triode to saturation, giving up about a third of
  its channel charge onto the hold node, more than the overlap capacitance
  alone. Copier units with their gate on the hold node take that charge back
  (their present drive is in the entry on the step compensation and VDDA). Their area follows the
  array's and must be resized with the balance unit.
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
- **First sample from an empty hold capacitor.** At 0.31 uA the diode charged
  4 pF by only 0.78 V in tick 1 against a settled 1.0 V, so the first frame
  after power-up gave -96% of its balance at tt and the second still -6.2% at
  ss, 70 C and 5.5 V. Seven copier units now take IPRE (2 uA from the
  subtractor while EN is high), and RST puts their gate voltage, the level of
  about 0.29 uA a unit, on the hold node in tick 0. Tracking in tick 1 then
  starts near the smallest balance level whatever the previous frame left.
  The first frame is within 0.011% of a settled one at tt (engine bench,
  first_frame_error_pct) and within 0.11% at ss, 70 C and 5.5 V (hold_block).
- **Copier mismatch.** The W 0.42 L 2.8 unit (1.18 um^2) spread the copy ratio
  by 3.3% rms at 0.78 uA. The unit is W 0.7 L 10 (7 um^2, Vov 0.30 V at
  0.31 uA), and W/L 0.07 matched better than 0.1 for the same area. The
  copier's share of the gm spread is 0.8% rms, the copy ratio 1.25 to 1.55%
  rms at 0.67 to 0.94 uA (engine bench, 30 samples at tt, seed 1).
- **Step cancellation stopped tracking.** With six times the gate area the raw
  inj step was 21% at 0.31 uA but 2.5% at 3.9 uA, because the voltage kick
  saturates with current (33 to 41 mV) while a channel-type compensator grows
  with V - Vth. xcomp alone left +1.3% and -1.9%. Five xcomp units and an
  18.6 fF MIM (xccomp) from the hold node to INJB share the cancellation. What
  remains follows VDDA, through the swing of xccomp, and the cap corner, -2.9%
  to +3.4% on the schematic (hold_block). Both parts were later replaced
  (entry on the step compensation and VDDA).
- **Step follows VCASN.** Raising VCASN from 1.5 to 1.75 V (IREF 2 to 10 uA)
  added +1.4 to +2.4% at 0.78 to 1.95 uA, because the array runs in triode at
  those currents and its released charge follows the drain swing. Since the
  compensation swings over the same drain level, the same change
  moves the extracted hold's copy error by -1.4 to +0.9% at tt (``signoff sim
  signoff/hold.toml hold_block --corner tt --at vcasn=1.75`` against the
  ``--corner tt`` run, commit 5d3f406).
- **-16 mV inside the dead zone at ff_hot.** At 70 C and 5.5 V the droop
  bench's smallest case did not inject and the run was void. The smallest
  case of the droop and engine benches is -18 mV.
- **Extraction moved the step by -1.9% at 0.31 uA.** Contacts beside the long
  gates add 34 fF from bd and 7 fF from INJB onto the hold node. xccomp was
  cut from 21.4 to 18.6 fF on the extracted netlist, so the schematic read
  about 1.5 to 2% high and the extracted hold is the one that is signed off.
  In the present layout the wiring adds 34 fF from bd and 17 fF from cx, and
  the compensation's unit count was chosen on the extracted netlist.
- **Layout script.** The kit's via procedures read the box in internal units,
  so the script switches units around each call. A stale hold.mag in
  build/layout broke the GDS output, so the script deletes it first. DRC
  found metal1 spacing at the PMOS gate via and at a ring connector, and
  metal3 minimum area in the via2 and via3 stacks.
- **Step compensation followed VDDA.** The xcomp units and xccomp were driven
  by INJB, whose swing is VDDA, while the step that they cancel does not follow
  VDDA. The extracted hold read 3.56% at 0.31 uA (3.28% at 0.78 uA) at ff,
  70 C and VDDA 4.5 V against its own 3% (``signoff sim signoff/hold.toml
  hold_block --corner ff_hot --at vddh=4.5``, commit 69a8732), and the
  compensation moved the 0.31 uA figure by about -3% per volt of VDDA at both
  ff and ss. Removing only the VDDA term would not have been enough, because
  the MIM's share of the cancellation follows neither the cap corner nor the
  array drain level, and the VDDA term had been hiding part of the spread
  between ss and ff. The compensation is now 20 copier units with their source
  and drain on a node cx. A switch on SMP (xsx) samples the copier diode's
  cascoded drain onto cx, which is the level that the array drain takes at the
  held current, and a switch on INJ (xpx) pulls cx to 0 V when inj closes. The
  units then take back charge over the same drain swing as the array, in
  saturation at small currents and in triode at large ones, and INJB only
  drives the inj switch. No static current is added.
- **Results of the new compensation.** On the extracted hold the copy error at
  0.31 uA is 1.04% at tt, 0.92% at ss_cold, 1.15% at ff_hot and 1.15% at ff,
  70 C and VDDA 4.5 V (``signoff run signoff/hold.toml``, rows
  copy_error_small and copy_error_small_low_supply, commit 5d3f406). The
  other test currents (0.78 to 3.9 uA) stay within 0.93% at the three
  corners, the lane that holds 3.9 uA in the first frame within 1.33%, the
  first frame within 0.39% of a settled one, and the leak with inj open at
  70 C is unchanged at 0.25 nA. At ff the 0.31 uA figure is the same at VDDA
  4.5 and 5.5 V, and at ss, 0 C it reads 0.92 and 0.86% (``signoff sim
  signoff/hold.toml hold_block --corner ss_cold --at vddh=5.5``). On the
  schematic the six crossings give 1.33 to 1.92% at 0.31 uA, the largest at
  ff, 70 C and 4.5 V (``make crossings CROSSING_BENCHES=hold_block``, commit
  5d3f406).
- **Whole circuit with the new hold.** The droop at ff, 70 C, VDD 1.62 V and
  VDDH 4.5 V went from 3.48 to 0.64% (``signoff sim signoff/jalstim.toml droop
  --corner ff_hot --at temp=70 --at vdd=1.62 --at vddh=4.5``, commits 69a8732
  and 5d3f406). The engine bench at tt gave a balance gm of 1.954 uA/mV
  (1.855 to 2.056 uA/mV over its 30 mismatch samples) and a first-frame error
  of 0.063% (``signoff sim signoff/jalstim.toml engine --corner tt``), and the
  power bench 9.998 uW (``signoff sim signoff/jalstim.toml power --corner
  tt``), both at 5d3f406.
- **Cost of the sampled level.** cx floats between the smp fall and the inj
  edge, and its coupling to the hold node (the units' gate charge and 17 fF of
  wiring) passes on the charge that xsx injects at the smp fall and the drift
  of cx, which is why the 0.31 uA figure is negative at every corner. The
  first frame after power-up also reads up to 0.4% further from a settled one
  than before (hold_block), because cx starts each frame at 0 V and is charged
  from dd in tick 1.
- **A halved hold capacitor no longer shows in the droop.** Both the step and
  its compensation are charges on the hold node, so they scale together with
  it. With two of the four 1 pF units left out (the planted fault
  hold_cap_halved, after ``make layout`` on a patched copy of 5d3f406),
  the droop at ff, 70 C, VDD 1.62 V and VDDH 4.5 V read 0.97% (``signoff sim
  signoff/jalstim.toml droop --corner ff_hot --at temp=70 --at vdd=1.62 --at
  vddh=4.5``), under droop_low_supply's 5%, and hold_block read 1.01% at tt and
  0.68% at ss_cold (``signoff sim signoff/hold.toml hold_block --corner tt``
  and ``--corner ss_cold`` on the same copy).

Mismatch runs
-------------

``make mismatch`` runs the whole-circuit deadzone bench, with the extracted
subtractor and comparator, at tt with 200 samples at each of seeds 1 and 2
(``signoff sim signoff/jalstim.toml deadzone --corner tt --samples 200
--seed S``) and writes build/mismatch/deadzone.txt. The CI rows keep their 30
samples. The rows below come from ``make mismatch MISMATCH_JOBS=3`` in a
clean clone of d6c2798.

.. list-table::
   :header-rows: 1

   * - Run
     - Upper threshold
     - Lower threshold
   * - seed 1, 200 samples
     - 10.94 to 16.56 mV, mean 14.03, 1.00 mV rms
     - 11.19 to 16.44 mV, mean 14.02, 0.92 mV rms
   * - seed 2, 200 samples
     - 11.06 to 16.19 mV, mean 14.01, 1.05 mV rms
     - 11.56 to 17.06 mV, mean 14.00, 1.04 mV rms

Every sample of both runs lies within the specification's 8 to 20 mV,
and every mean lies within 0.5 mV of 14 mV. The engine bench with 30 samples at
seed 1 (gm_mismatch row) gave a balance gm of 1.88 to 2.10 uA/mV, 3.0% rms
for the positive and 3.7% rms for the negative slope, of which the copier's
share is 0.8% rms. With the engine bench's VCASN from the IREF/40 line, the
whole CI run of e660c25 gave 1.87 to 2.05 uA/mV.

Supply monitor
~~~~~~~~~~~~~~

``make monitor-mismatch`` runs the block deck monitor_levels with 240
samples (seeds 1 to 240) at tt, ss_cold, ff_hot and ff_hot_low_supply and
writes build/monitor_mismatch/levels.txt. The deck loads vddok as the macro
does, ramps VDD up at 0.2 mV/us, so that the rising levels are static, and
down at 1.5 mV/us, the sag slope that the warning is set for, so that the
falling levels and the warning margin (warning falling less trip falling)
include the lag of such a sag. The table comes from ``make monitor-mismatch
MONITOR_JOBS=4`` on the circuit of 3ca33b9 and gives the range and the
standard deviation of each level.

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
   * - Trip rising (V)
     - 1.161 to 1.350, 28 mV
     - 1.152 to 1.345, 29 mV
     - 1.158 to 1.346, 28 mV
     - 1.158 to 1.346, 28 mV
   * - Trip falling (V)
     - 1.104 to 1.292, 30 mV
     - 1.069 to 1.279, 32 mV
     - 1.105 to 1.285, 29 mV
     - 1.107 to 1.287, 29 mV
   * - Warning rising (V)
     - 1.490 to 1.538, 9.3 mV
     - 1.445 to 1.496, 9.7 mV
     - 1.539 to 1.587, 9.2 mV
     - 1.539 to 1.587, 9.2 mV
   * - Warning falling (V)
     - 1.460 to 1.513, 10 mV
     - 1.380 to 1.440, 12 mV
     - 1.520 to 1.565, 10 mV
     - 1.515 to 1.568, 10 mV
   * - Warning margin (mV)
     - 191 to 371, mean 264
     - 131 to 333, mean 211
     - 258 to 431, mean 326
     - 258 to 430, mean 326

Every sample raises VDD_OK below 1.62 V, and below the 1.595 V trough of
ripple on 1.62 V. The lowest falling trip, 1.069 V, lies 234 mV above the
shifters' lowest working VDD with nominal devices (0.835 V at ss and 0 C),
and no mismatch run of the shifters was made. The warning margin spreads by
about 30 mV rms, almost all of it from the trip, whose reference is not
shared with the warning. A frame can run for about 170 us after VDD_OK
falls, so the least margin, 131 mV at ss_cold, ends the pulses whole in
every sample only for sags slower than 0.77 mV/us. The plan's 195 mV in
every sample is not met, and signoff/pending lists it.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench at the six crossings of
benches/blocks/blocks.toml, one run at a time on the schematics, and writes
build/crossings.md. It was run in two parts, ``make crossings
CROSSING_BENCHES="hbridge_block lsup_block vddok_block"`` and ``make crossings
CROSSING_BENCHES="subtractor_block deadzone_block hold_block"``, and all 36
runs completed. The bridge row was run again with the new shifters (``make
crossings CROSSING_BENCHES=hbridge_block`` on 4c756f8), and the rows of the
level shifters and the supply monitor on the cells of 5222063, with ``make crossings
CROSSING_BENCHES="sag_block lsup_block vddok_block"`` for the shifters and
``make crossings CROSSING_BENCHES="sag_block vddok_block"`` for the monitor.
The main figures are below (ss_hi: ss, 0 C, 1.98 V and 5.5 V; ff_lo: ff,
70 C, 1.62 V and 4.5 V; tt_rh and tt_rl: tt with res and cap high or low;
ss_rl: ss with res and cap low; ff_rh: ff with res and cap high).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hi
     - ff_lo
     - tt_rh
     - tt_rl
     - ss_rl
     - ff_rh
   * - bridge phase error at 2 uA (%)
     - 0.97
     - 0.65
     - 0.76
     - 0.76
     - 0.68
     - 1.42
   * - lsup worst delay (ns)
     - 17.1
     - 19.9
     - 18.3
     - 18.3
     - 21.9
     - 16.7
   * - vddok trip on and off (V)
     - 1.33, 1.14
     - 1.28, 1.21
     - 1.30, 1.20
     - 1.30, 1.20
     - 1.32, 1.15
     - 1.28, 1.21
   * - subtractor G (nA/mV)
     - 41.4
     - 35.7
     - 38.4
     - 39.4
     - 40.5
     - 34.7
   * - engine current, active (uA)
     - 50.4
     - 48.9
     - 49.4
     - 49.4
     - 48.3
     - 51.1
   * - dead-zone threshold (mV)
     - 13.4
     - 14.2
     - 14.0
     - 13.2
     - 12.5
     - 15.3
   * - comparator decision (us)
     - 1.18
     - 1.07
     - 1.14
     - 1.08
     - 0.97
     - 1.31
   * - hold droop at 0.31 uA (%)
     - 1.33
     - 1.92
     - 1.64
     - 1.73
     - 1.38
     - 1.82
   * - hold first frame at 0.31 uA (%)
     - 0.32
     - 0.27
     - 0.34
     - 0.23
     - 0.21
     - 0.33

The hold rows come from ``make crossings CROSSING_BENCHES=hold_block`` on
5d3f406, after the step compensation stopped following VDDA. Before that
change the same run gave 0.66 to 5.37% of droop at 0.31 uA, the largest at
ff, 70 C and 4.5 V, over the 5% budget, and the extracted hold missed its own
3% there (3.56%). That case is now the hold configuration's row
copy_error_small_low_supply (1.15% extracted) and the whole circuit's row
droop_low_supply (0.64%, ``signoff sim signoff/jalstim.toml droop --corner
ff_hot --at temp=70 --at vdd=1.62 --at vddh=4.5``). Every figure of the
table now meets its budget. The res and cap corners leave the bridge and
shifters unchanged, because they hold no kit resistor or capacitor, and move
the supply monitor's levels by 3 mV or less through the MIM on its warning
reference (sag_block on 3ca33b9). vddok's largest static current is
257.7 nA at ff_hot and ff_rh (240.8 nA from VDD and 16.9 nA from VDDH), and
lsup's 21 nA, also at ff_rh. At tt vddok draws 35.4 nA, about 62 nW of the
balance path's power (``vddok_block`` on 3ca33b9).

Supply monitor against the shifters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sag_block ramps VDD at 1.5 mV/us, up through vddok's rising trip and then
down through its falling trip while IN toggles every 2.5 us through kit
buffers on VDD. Each of VDDH 4.5 V, 5.5 V and the corner's own feeds a
monitor with the eight OFF pins as load and a shifter with OFF held low and
3 pF on each output. The shifters' lowest VDD is the highest VDD at which an
output made its last edge, so an edge came in both directions at that VDD,
and the table gives the highest of the three shifters. The margin is the
falling trip less the shifters' lowest VDD at the same VDDH, the worst of
the three. A second core rail falls from the corner's VDD to 0.88 V in 40 us
while IN is high, as in the sag above, and OFF in the sag is VDD when OFF
rises there. The warning levels are the VDD at which OK crosses half of VDD
on the same ramps, and the warning margin is the warning's falling level less
the falling trip, the worst of the three VDDH. The main corners come from
``signoff sim benches/blocks/blocks.toml sag_block --corner C``, and the
crossings from the same command at each crossing, as ``make crossings
CROSSING_BENCHES="sag_block vddok_block"`` runs it, all on 3ca33b9.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling trip (V)
     - Rising trip (V)
     - Shifters' lowest VDD (V)
     - Margin (mV)
     - OFF in the sag (V)
     - Warning falling (V)
     - Warning rising (V)
     - Warning margin (mV)
   * - tt
     - 1.221
     - 1.282
     - 0.738
     - 483
     - 1.183
     - 1.485
     - 1.521
     - 264
   * - ss_cold
     - 1.198
     - 1.285
     - 0.835
     - 363
     - 1.076
     - 1.409
     - 1.497
     - 211
   * - ff_hot
     - 1.216
     - 1.272
     - 0.593
     - 615
     - 1.203
     - 1.542
     - 1.563
     - 326
   * - ss_hi
     - 1.198
     - 1.285
     - 0.835
     - 363
     - 0.994
     - 1.409
     - 1.497
     - 210
   * - ff_lo
     - 1.216
     - 1.272
     - 0.601
     - 615
     - 1.205
     - 1.542
     - 1.563
     - 326
   * - tt_rh
     - 1.221
     - 1.282
     - 0.738
     - 483
     - 1.183
     - 1.485
     - 1.521
     - 264
   * - tt_rl
     - 1.221
     - 1.282
     - 0.738
     - 483
     - 1.183
     - 1.485
     - 1.520
     - 265
   * - ss_rl
     - 1.198
     - 1.285
     - 0.835
     - 363
     - 1.076
     - 1.412
     - 1.495
     - 214
   * - ff_rh
     - 1.216
     - 1.272
     - 0.593
     - 615
     - 1.203
     - 1.542
     - 1.563
     - 326

Against a76f500, before the warning branch was resized, the trips and OFF
in the sag moved by 1 mV or less, which lies within the bench's 200 ns step
(up to 5.5 mV of VDD in the sag).

The falling trip at VDDH 4.5 V and at 5.5 V differs by less than 0.01 mV at
every corner (trip_vddh_shift_mv), because the detector runs from VDD alone.
The hysteresis is 61 mV at tt, 87 mV at ss and 56 mV at ff, and the rising
trip lies at least 309 mV under 1.595 V, the trough of 50 mVpp ripple on
1.62 V (ripple_headroom_mv). The smallest margin, 363 mV at ss and 0 C, is
the one we keep against the shifters. In the sag OFF rises latest at ss_hi,
at 0.99 V, because VDD falls from 1.98 V there (27.5 mV/us) and the
detector charges LOW with a fraction of a nanoampere at ss and 0 C. That is
still 159 mV above the shifters' lowest VDD, and OUT stays under 1 uV
through every sag (sag_out_max_v).

The warning falls at least 210 mV above the falling trip (ss_hi and
ss_cold) and rises at least 32 mV under 1.595 V (warn_headroom_mv, ff,
70 C). Its hysteresis on these ramps is 36 mV at tt, 88 mV at ss and 21 mV
at ff, most of it lag at ss and 0 C, and its levels at VDDH 4.5 V and 5.5 V
differ by less than 0.1 mV (warn_vddh_shift_mv). OK moves once each way on
the ramps (ok_extra_edges_us is 0) and stays under 3 mV while OFF is high
(ok_while_off_max_v). In the fast sag OK falls 9.2 to 17.2 us before OFF
rises at the tt and ff corners, and with OFF at the ss corners, because the
MIM on WREF slows the warning there. That sag falls 12 to 18 times faster
than the one that the warning is for, and no frame ends in its 40 us.
The levels under mismatch are in Mismatch runs.

Budgets of the plan
-------------------

Four budget lines of the plan did not survive the first cut. They are kept
here because they explain sizes in the circuits, and none of them is a row.

- **Pair gm term.** The plan gave the pair's own transconductance 4% of G.
  With a linear range to about 150 mV behind a CDS attenuation of 0.6, the
  pair's 2/gm is about 90% of the degeneration, so G follows the pair's bias
  and temperature.
- **Offset budget.** The 1.5 mV rms budget left out the CDS attenuation (about
  0.6 with a 200 um^2 pair on 1 pF), which doubled the pair's share at the
  electrode. The second cut's 800 um^2 pair on 3.2 pF has 0.75.
- **Inj step.** The plan counted only the overlap capacitance of the balance
  array. Its released channel charge is the larger part, and the hold block
  cancels it with a device on INJB.
- **Copier settling.** The plan's settling held only when the previous frame
  left the hold capacitor charged.

Sequencer and benches
---------------------

- **Unknown state after reset.** The sequencer's asynchronous reset sees no
  edge when it starts low at time 0, so the counter stayed unknown in
  Icarus and in d_cosim. The benches drive por_n high, low at 0.5 us and
  high again at trst, between clock edges (2 us, so that tick 0 falls at
  25 us as before), and hold rst_n high except where a bench tests it.
- **A second transient hangs d_cosim.** Re-running tran in one deck with the
  sequencer in the loop never returned, so every bench is one transient that
  visits its cases frame by frame, and the electrode preset sets each frame's
  difference during the idle ticks before it.
- **Time reversal in the Icarus shim.** With a 1 us print step ngspice rolled
  back a rejected step past a digital event and the run stopped with an
  error. See the entry on larger steps below for the fix.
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
  and read a shift of 91%. The measurement now refuses a group whose frames
  carry different stimulation charge on their non-injecting phase, and each
  current has a run of its own.
- **Probe currents ring.** Under the trapezoidal rule the balance and IABS
  probe currents alternated by up to 30% from one time step to the next, and
  a droop read at single points gave 14% at ff_hot. The droop deck uses Gear
  integration and the measurement averages both currents over 1 us, which
  gives 0.37% at ff_hot. Phase charges are integrals and were not affected.
- **Larger steps in the idle ticks.** Letting the time step grow to 1 us in the
  idle ticks ran the decks up to three times faster, but a rejected step then
  reached back past a clock edge that d_cosim had already taken, and ngspice
  stopped with a time-reversal error (stim and startup at ss_cold and
  ff_hot, for example from 30 us back to 29.74 us). At 200 ns it still
  happened once (gm at ff_hot, vcm 0.5 V), and a first guard pulse before
  each edge did not help, so the second cut kept a 100 ns step everywhere.
- **Ripple bench over its time-out.** With the extracted subtractor,
  comparator and hold (more than twice the schematic's devices, since Magic
  extracts every finger) both ripple runs were still going when signoff ended
  them at 30 minutes, and the spec check failed. A pulse source in the
  sequencer include now puts breakpoints 20 ns ahead of every clock edge, so
  the step that reaches an edge is a few ns long and is not rejected after
  d_cosim has taken the edge. The decks let the step grow to 1 us again, and
  every whole-circuit bench runs on KLU. The 20 MHz edges still held the
  ripple deck at about 25 minutes, so jalstim/ripple.py now runs its 200 uA
  and 1 mA groups as two ngspice runs side by side, 11 minutes each at tt
  with 0.0428% against 0.0428% from the single deck (``signoff sim
  signoff/jalstim.toml ripple --corner tt``). stim at ss_cold and ff_hot, which
  stopped with 1 us steps alone, ran through with figures within 0.0004
  points of the 100 ns runs (``signoff sim signoff/jalstim.toml stim
  --corner ss_cold``, and ff_hot), and gm at ff_hot and vcm 0.5 V moved by at
  most 0.001 uA/mV. The non-ripple benches of a whole signoff run took 74 CPU
  minutes against 127 before.
- **Ripple burst checked as a whole.** The first check took the rail's
  peak-to-peak over the whole ripple span, so a burst that stopped early
  passed. The check is now made tick by tick.
- **bal_en acted within a phase.** inj was combinational on bal_en, so a
  change in a phase gave a runt injection. bal_en now goes through the same
  two flops as UP and DN, loaded at the end of ticks 2 and 3, and acts on
  whole frames only.
- **A node named ne.** ngspice read ``v(ne)`` in a wrdata list as the
  not-equal operator. The electrode's capacitor node is ncap.
- **A controller reset cut a phase in half.** rst_n cleared the counter and
  every output at once, so a reset in phase 1 ended the phase early, phase 2
  never ran, and the electrode kept the charge of half a pulse. The sequencer
  now has two resets. por_n, the power-up reset, still clears every flop at
  once. rst_n, the controller's reset, passes through two flops, and its
  synchronised value can stop the counter only from the end of tick 15, so a
  frame that has started always completes both phases. The timing of both
  releases is given in the datasheet (The frame).
- **Reset released with no synchroniser.** rst_n cleared every flop directly,
  so a release inside the recovery or removal window of an edge could take
  the flops out of reset a cycle apart and misalign the first frame. por_n
  now clears two flops that load a 1 on each rising edge, and the second one
  clears the rest of the block, so every flop leaves reset on the same edge
  and tick 0 starts at the third rising edge after the release. Only the two
  reset synchronisers see por_n itself, and their second flops absorb a
  release inside the window. The testbench releases both resets 3 ns, 1 ns
  and 1 ps before an edge, at it and after it, and counts the edges to
  tick 0.
- **inj pulsed for a clock-to-Q skew.** inj was combinational on the
  decision flops, which load at the edge where ph1 rises, so a decision that
  changed from UP could give an inj pulse as long as the skew between the
  flops. inj is now a flop, loaded from the values that the phase and
  decision flops take at the same edge, and the routed netlist drives the
  port from that flop through one output buffer. Note that Icarus gives a
  combinational inj the same waveform, because it has no delays, so the
  testbench's check that every inj edge falls on an edge of its phase
  guards the timing but cannot tell the two structures apart.
- **Reference model one edge early.** The testbench's model first shifted
  its rst_n and por_n samples with an array pattern that named the array
  itself. Icarus assigned it element by element, both samples took the new
  value, and the model expected tick 0 one edge early. The samples are now
  shifted one element at a time.
- **Supply warning.** A slow sag of VDD through the monitor's trip while a
  pulse ran would cut it as the old reset did, and one cut late in phase 1
  leaves up to 50 nC, more than the balance removes in two frames (about
  15 nC a frame at its limit). The sequencer takes vdd_ok from the monitor's
  warning output, about 250 mV above the trip, through the same two flops as
  rst_n, so a low vdd_ok stops the frames as a low rst_n does. A pulse and
  the synchroniser take at most 115 us, which a sag at 1.5 mV/us needs
  about 170 mV to cover. In the sag bench at tt (``signoff sim
  signoff/jalstim.toml sag --corner tt`` on 4c756f8) VDD_OK fell at 1.46 V,
  before frame 2, no frame started until it rose again at 1.51 V, and OFF
  rose at 1.221 V with no frame running. The testbench drops vdd_ok for one
  tick and for 20 ticks from ticks 1, 6, 9, 12 and 50 and checks the same
  frame table as for rst_n.
- **Guard corners in the idle ticks.** The edge guard was a 1 ns pulse every
  5 us, four breakpoints ahead of every edge, and after each breakpoint
  ngspice starts again from a step a tenth of the last one. A sawtooth with
  one corner 20 ns ahead of the edge and one on it took startup at ss_cold
  from 16517 to 11615 time points and from 58 to 50 s (copies of 69a8732).
  The idle ticks switch nothing at an edge, so the guard now covers only
  ticks 99 to 17 of each frame on the deck's 1 ms grid, which took the
  six-cycle train at tt from 24604 to 13925 points and from 80 to 64 s, with
  a residual of 0.920684 against 0.920747 nC (``signoff sim
  signoff/jalstim.toml train --corner tt --at istim=1e-3 --at offset=0.1``
  on copies of a06047f). gm at ff_hot and vcm 0.5 V, where a time reversal
  once stopped the run, and stim at ss_cold and ff_hot ran through. The
  startup deck guards every edge up to its first frame, and the sag deck
  every edge, because its supplies move outside the frame's ticks and its
  frames start again off the grid.
- **CI over its CPU budget.** The whole CI run of 4c756f8, with the sag and
  reset benches and the new faults, took 26 minutes 51 seconds and 175 CPU
  minutes against 150. The ripple bench alone kept four single-thread runs
  busy for about 20 minutes each, because every 20 MHz period costs about 24
  time points. Two benches were cut with no row moved:

  - The gm bench took the balance charge of each frame as its injecting
    phase less the same phase of a bal_en-low frame, and then the slope
    between 25 and 50 mV, in which that reference cancels. The bal_en-low
    frames are gone, eight frames instead of ten. At tt and vcm 1.75 V the
    eight-frame deck gave 1.9107, 1.9119, 1.9111 and 1.9116 uA/mV against
    1.9107, 1.9117, 1.9103 and 1.9118 from the ten-frame deck of the CI run
    (``signoff sim signoff/jalstim.toml gm --corner tt --at vcm=1.75`` on
    3fcfb0f's deck).
  - CI runs the ripple bench's 200 uA group only. In the CI run of 4c756f8
    the 1 mA group read 0.023 and 0.023% at tt and 0.022 and 0.033% at
    ss_cold against 0.024 and 0.047%, and 0.028 and 0.063%, for 200 uA, whose
    VCASN line is the weakest. ``make ripple-currents`` runs both groups at
    tt and ss_cold, outside CI. On 21c4a9e it gave the same figures as that
    CI run: at tt 0.0244 and 0.0470% at 200 uA and 0.0231 and 0.0231% at
    1 mA (+40 and -40 mV), at ss_cold 0.0283 and 0.0629%, and 0.0223 and
    0.0331%, all against the specification's 10%.
- **Sequencer testbench.** The self-checking bench (benches/logic) follows a
  reference model through 13 frames of decisions around the load edges, a
  controller reset in every tick of a frame (for one tick and for 16 to 115
  ticks), vdd_ok low in five ticks, releases of both resets around an edge,
  a power-up reset in phase 1 and a power-up with rst_n low. It counts the phases in pairs and
  the edges from each release to tick 0. On 920095f ``signoff sim
  signoff/jalstim.toml logic --corner tt`` gave failures = 0 and
  unknown_outputs = 0. With tests/faults/synchroniser_tick_late.patch
  applied to a copy of the tree the same command gave failures = 583, and
  with tests/faults/reset_stops_any_tick.patch failures = 4658. Two points
  the bench cannot settle are kept here. After por_n every output is low,
  keep included, until tick 0, so ELCOM is not held at VCM in that window
  while every switch is open. Loading the first synchroniser flop in every
  tick instead of only at the end of tick 2 gives the same outputs, because
  the second flop still samples it at the end of tick 3, so no bench can
  tell the two apart.
- **Sequencer flow.** On f5fc46e the stock OpenROAD flow (``signoff sim
  signoff/jalstim.toml flow --corner tt``) gave 98 cells and 26 flops with
  no latch after synthesis, and routed the block with no violation. The
  setup slacks are still set by the 2 ns bound that flow/sequencer.sdc puts
  on the asynchronous inputs (up to its first flop), 0.830 ns at the slow
  corner and 1.665 ns at the fast one, and por_n is one of those inputs.
  The tightest figure, 0.135 ns of hold slack at the fast corner, is now the
  removal check from the reset synchroniser's second flop to the ph1 flop
  (0.299 ns at the slow corner), as report_checks on the routed block
  showed. Both corners are timed on the flow's one nominal RC extraction.
- **Runs stopped by the wall clock.** On a machine about three times slower
  than ours, a clean clone of b6fdd71 ended SIGNOFF FAIL on jalstim, because
  jalstim/ripple.py stopped ngspice after 28 minutes while the run needed
  about 42, and make test then never ran the last configuration. No runner
  of ours (ripple, model, logic, flow) stops a run on a clock any more, and
  signoff's ``minutes`` of each bench is the only time-out. make test runs
  every configuration and fails at the end if one failed.
- **pip refused by an externally managed Python.** .ci/run's pip step
  stopped with "externally-managed-environment" where the machine's Debian
  Python 3.13 came first on PATH. The Makefile now makes build/venv from
  requirements.txt and puts it first on PATH for every target, signoff's post
  commands included. ``make unit`` in a fresh tree with only /usr/bin and /bin
  on PATH and an empty HOME made the environment on Python 3.13.5 and passed.
- **Twice the devices in the drawn blocks.** Magic extracts every finger as a
  transistor, so the extracted subtractor held 143 transistors against its
  schematic's 51 and the hold 156 against 88, 20 and 11 of them dummies with
  all four terminals on one net. jalstim/fingers.py now drops those dummies
  and writes each schematic instance's fingers back as one instance, and
  ``make merged`` gives build/merged/CELL.spice, which signoff/jalstim.toml
  names as each drawn block's extracted netlist. The first version wrote an
  instance with the schematic's nf and total width, and the balance charge
  at ff_hot fell by 2.5% at 100 mV (after frame 0 of the 200 uA train from
  +100 mV the electrode sat at 14.57 mV instead of 12.38 mV), because the
  kit's corner threshold shift follows each instance's width, as for the
  sink's mirror above. The instance is now one finger of the drawn width with
  ngspice's m set to the finger count, which gives the same currents and
  charges. The same train then read 1.2437 nC against 1.24366 nC and the tt
  train at 1 mA 0.92886 against 0.928854 nC, and the run took 31 s instead
  of 48.6 s (``signoff sim signoff/jalstim.toml train --corner tt --at
  istim=1e-3 --at offset=0.1``, alone on the machine, on b6fdd71 and on a
  copy with the merged netlists). The kit's mult takes the same count, so
  the mismatch draw is divided by the square root of the count, as for that
  many independent fingers. The draws themselves are new, so the mismatch
  samples of the dead-zone and engine rows differ from those of b6fdd71.
  Each block's own configuration still simulates Magic's netlist.
- **Guard corners where no output switches.** The edge guard covered every
  edge of ticks 99 to 17, and each corner costs about ten short steps. It now
  sits ahead of the ten edges where an output switches. We also let the
  step grow to 5 us, which saved 18% more iterations but moved the
  figures: the tt train at 200 uA from +100 mV read 0.9137 nC against
  0.9219 nC with 1 us steps and 0.9241 nC with 100 ns steps, the ripple shift
  rose by about 0.1 points (see below) and the droop and startup figures
  moved. The steps are 1 us again. With the thinner guard alone the four tt
  trains read 0.92158, 0.90998, 0.92861 and 0.89471 nC against 0.921927,
  0.910466, 0.928854 and 0.894967 nC on b6fdd71, gm at tt and 1.75 V and at
  ff_hot and 0.5 V moved by at most 0.0003 uA/mV, and stim at ss_cold and
  ff_hot gave the same four digits. Three decks keep a guard corner ahead of
  every edge of ticks 99 to 17, because their figures are read from the
  currents at the edges. The droop is read from single microseconds of probe
  current, and with the thinner guard it read 0.87% against 0.90% at tt
  (1.03% with 100 ns steps, so the figure carries about 0.13 points of step
  error either way, against a 5% limit). The startup deck's charge outside
  the phases read 0.070 nC at ff_hot against 0.040 nC, which a 100 ns run
  also gives, and with 5 us steps the power read 10.196 against 10.237 uW.
  With their own guard they read 0.0401 nC and 10.237 uW again.
- **CI within its budget.** The whole CI run of b2d283d, from a clean clone
  with an empty HOME and the Debian Python first on PATH, took 7 minutes 25
  seconds on 8 cores and 43.6 CPU minutes, against 16 minutes and 108 CPU
  minutes for the jalstim configuration alone on b6fdd71 on the same
  machine. Against the values.csv of that b6fdd71 run, every figure at the
  corners stayed within 0.1%, or within 0.0002 nC for the charges of a few
  pC (sag_charge, reset_residual, model_agreement), except these: the ripple shift (0.0320 and
  0.0570% against 0.0470 and 0.0629%, see the entries on the ripple below),
  first_frame_error_pct (0.055, 0.087 and 0.052% against 0.063, 0.076 and
  0.055%, the engine deck's new steps) and the mismatch rows, whose samples
  are new draws (dead zone 12.19 to 16.44 mV upper and 12.31 to 15.06 mV
  lower against 11.81 to 16.56 and 11.19 to 15.69 mV, gm_mismatch 1.80 to
  2.06 against 1.86 to 2.06 uA/mV). The README gives each bench's runs.
  A second CI run, of ea9da91 with the pyenv Python 3.11 first on PATH, gave
  the same values.csv line for line in 12 minutes 16 seconds and 72.9 CPU
  minutes, on the same machine while it ran slower.
- **Ripple bench too long for one run.** The ripple deck simulated its six
  frames in one run, three of them under the 20 MHz ripple, and was the
  longest single run in CI, too long for the slowest machine that runs CI.
  benches/ripple.sp now holds two frames of one case, with bal_en and the
  preset difference held for the whole run. The first frame settles the
  copier without ripple, and the second is measured. When the case asks for
  ripple, the burst covers the same ticks as before, from 1 us ahead of
  tick 0 to 6 us after the injecting phase, or from 1 us ahead of phase 1 to
  6 us after phase 2 in the bal_en low frame. jalstim/ripple.py runs the
  three cases (bal_en low at +40 mV, bal_en high at +40 and -40 mV), each
  with and without ripple, as six single-thread runs side by side. A run
  with ripple is the same simulation as its quiet twin up to the burst, so
  both measured frames have the same history. The history does matter at
  this resolution. At 5 us steps a quiet +40 mV frame after a bal_en low
  frame carried 0.027% more balance charge than one after its own case, and
  a -40 mV frame after a +40 mV frame 0.011% less. The measurement still
  voids a run whose frames have the wrong sign, injection or rail, and a
  group whose measured frames differ in stimulation charge.
- **Ripple shift set by the step size.** Since 6d6734d let the decks step up
  to 5 us, the balance charge of a quiet frame came out about 0.1% above its
  value at short steps, while the 20 MHz edges hold a run with ripple to
  steps of a few ns. The single deck of e8d53b9 then read 0.1306 and 0.1541%
  at tt (+40 and -40 mV, 200 uA), and the split deck of 94865a7 0.1144 and
  0.1452%, both mostly the step size. In the study below we changed only the
  quiet runs' largest step and kept the runs with ripple of 94865a7, whose
  measured frames gave the same charges at 5 us, 1 us and 100 ns steps
  within 5 fC. A burst of 0 mVpp over the same window (the same sources and
  breakpoints) moved the balance charge by 0.013% at +40 mV and 0.015% at
  -40 mV from the 20 ns value, and the 50 mVpp burst moved it by 0.005% and
  0.003% from that. The bench therefore resolves about 0.015%, and the
  ripple's own effect lies below that. The deck now steps at most 1 us,
  which leaves the figure within 0.015 points of the 20 ns value for about
  900 more time points in each quiet run. The 5 us row comes from ``signoff
  sim signoff/jalstim.toml ripple --corner tt`` with the deck of 94865a7.
  The other rows and the single deck of e8d53b9 ran through jalstim/runs.py
  at tt, on the header and netlist of that run.

  .. list-table::
     :header-rows: 1

     * - Largest step of the quiet runs
       - Shift at +40 mV (%)
       - Shift at -40 mV (%)
     * - 5 us
       - 0.1144
       - 0.1452
     * - 1 us
       - 0.0301
       - 0.0320
     * - 100 ns
       - 0.0138
       - 0.0102
     * - 50 ns
       - 0.0177
       - 0.0166
     * - 20 ns
       - 0.0183
       - 0.0173
     * - 0 mVpp burst as the quiet run
       - 0.0054
       - 0.0026

- **Ripple runs on d6e3d17.** ``signoff sim signoff/jalstim.toml ripple
  --corner tt`` and ``--corner ss_cold`` on d6e3d17 gave the figures below
  for 200 uA, against 0.0244 and 0.0470% at tt and 0.0283 and 0.0629% at
  ss_cold on 21c4a9e, within the bench's resolution. Each run's time is
  taken from its folder, from the deck's creation to the log's last write,
  with other jobs sharing the machine. The single deck of e8d53b9 took 503 s
  and 193109 time points at tt beside four other runs, against 180 s and
  81670 points for the longest run here. The runs of one corner took 8 to
  9 CPU minutes in all. The 1 mA group was not run.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Shift at +40 mV (%)
       - Shift at -40 mV (%)
       - Quiet runs (s)
       - Runs with ripple, reference, +40 and -40 mV (s)
       - Bench wall time
     * - tt
       - 0.0302
       - 0.0320
       - 9 to 11
       - 143, 125, 180
       - 3 min 6 s
     * - ss_cold
       - 0.0354
       - 0.0570
       - 13 to 15
       - 154, 132, 197
       - 3 min 24 s

- **Balance-engine benches under CI's budget.** We timed the engine,
  table and dead-zone decks at tt on e8d53b9, where the drawn blocks are the
  merged extractions, two runs side by side. The engine deck took 5.6 s of
  CPU, the table deck 46 s at 200 uA, and the dead-zone deck 9.8 s a sample
  (12 trials). About 55 time points go to every control edge that passes
  through a kit buffer and a level shifter, and each dead-zone trial spends
  about 250 Newton iterations on its operating point. Neither was changed.
  Every figure below was checked against copies of the old run decks with
  the maximum step at 100 ns (and 50 ns for the engine), which show how far
  the figures move with the step alone.

  A larger maximum step by itself does not keep the engine figures. At 1 us
  small_balance_ua rose by 0.2%, the copy ratios by 0.2 to 0.24% and gm by
  0.07%, because the hold capacitor is still charging when SMP falls and the
  error control lets that trajectory drift at large steps. The engine deck
  now lets the step grow to 5 us and puts a breakpoint every 200 ns where the
  held current forms or starts to flow (ticks 0 to 2 of the power-up frame,
  tick 1 of the later frames and the first 3.2 us of each injecting phase),
  with pulse sources that drive nothing. The table deck cannot use the same
  trick, because its idle ticks are short against its edges and
  breakpoints every 200 ns cost about five time points per 200 ns. Its
  droop at +-150 mV and 200 uA falls linearly with the step (0.0036,
  0.0025, 0.0012, -0.0002 and -0.0017% at 100 to 500 ns), so its step
  stops at 300 ns. In the dead-zone deck the direct Newton attempt failed
  in all 48 trials of the nominal run and of three samples, and gmin
  stepping found every operating point, so ``.option noopiter`` skips the
  attempt, and the step may grow to 2 us once the comparator has decided.
  Gear integration, a larger gminfactor and trials started with ``uic``
  instead of an operating point were tried. They were slower, and the
  ``uic`` trial did not finish in 15 minutes.

  .. list-table::
     :header-rows: 1

     * - Deck at tt
       - CPU before
       - CPU after
       - Newton iterations
     * - engine
       - 5.6 s
       - 3.8 s
       - 22528 to 15254
     * - balance table, 200 uA
       - 46.1 s
       - 40.4 s
       - 122448 to 106148
     * - balance table, 1 mA
       - 38.9 s
       - 33.7 s
       - 121504 to 104933
     * - dead zone, one sample
       - 9.8 s
       - 8.8 s
       - 17149 to 14835

  ``signoff sim signoff/jalstim.toml engine --corner tt --samples 0`` gave
  the figures below on e8d53b9 (200 ns) and on baa1f48 (paced). The 100 and
  50 ns columns are the old deck with only its step changed.

  .. list-table::
     :header-rows: 1

     * - Engine figure
       - 200 ns
       - Paced
       - 100 ns
       - 50 ns
     * - gm_pos_ua_per_mv
       - 1.95410
       - 1.95415
       - 1.95410
       - 1.95416
     * - gm_neg_ua_per_mv
       - 1.95419
       - 1.95436
       - 1.95436
       - 1.95420
     * - first_frame_error_pct
       - 0.0573
       - 0.0552
       - 0.0570
       - 0.0555
     * - second_frame_error_pct
       - 0.0012
       - 0.0001
       - 0.0002
       - 0.0087
     * - small_balance_ua
       - 32.7323
       - 32.7291
       - 32.7304
       - 32.7339
     * - small_iabs_ua
       - 0.664705
       - 0.664701
       - 0.664701
       - 0.664724
     * - copier_slope_pos / neg
       - 50.9483 / 50.9418
       - 50.9500 / 50.9451
       - 50.9488 / 50.9444
       - 50.9495 / 50.9394
     * - copy_ratio_small
       - 49.2434
       - 49.2389
       - 49.2407
       - 49.2444
     * - copy_ratio_p25 / n25
       - 49.5702 / 49.5504
       - 49.5699 / 49.5448
       - 49.5676 / 49.5463
       - 49.5662 / 49.5520

  small_dn_v is 1.8 V in every run. At ss_cold the paced deck gave 1.97153
  and 1.97167 uA/mV and a first-frame error of 0.087% (old deck 1.97143,
  1.97146 and 0.077%, 100 ns 1.97151, 1.97154 and 0.081%), and at ff_hot
  1.85339, 1.85372 and 0.052% (old 1.85295, 1.85368 and 0.051%, 100 ns
  1.85321, 1.85357 and 0.056%). On baa1f48 ``signoff sim
  signoff/jalstim.toml engine --corner tt -j 3`` (gm_mismatch, 30 samples)
  gave 1.802 to 2.060 uA/mV, 2.7% rms positive and 2.6% rms negative, about
  4 s a run. Against a 200 ns run of samples 1 to 12 of the same seed, gm
  moved by at most 0.011 uA/mV (sample 11, negative slope). That sample is
  the bench's own limit and not the pacing. Its old deck gave 1.9438,
  1.9607 and 1.9657 uA/mV at 200, 100 and 50 ns, because IABS at -25 mV
  moves by 0.6% with the step, and the paced deck gave 1.9544. In the same
  way the first frame of sample 10 read 0.63, 0.11 and 0.012% at 200, 100
  and 50 ns, and 0.047% paced. Both rows keep a wide margin, but the gm of
  a single sample is only known to about 1%.

  The dead-zone thresholds did not move. ``signoff sim signoff/jalstim.toml
  deadzone --corner tt --samples 3 -j 3`` on e8d53b9 and on baa1f48 decided
  every trial the same way and gave 13.6875 and 13.4375, 13.5625 and
  14.8125, and 12.1875 and 14.9375 mV, and the nominal run 13.9375 and
  14.0625 mV both times. A finer bisection (13.5 to 14.5 mV in eight steps,
  0.0039 mV) put the nominal upper threshold at 13.9980 mV with the old deck
  and at 100 ns, and at 13.9941 mV with the new one, and the lower one at
  14.0293 mV in all three. ``signoff sim signoff/jalstim.toml deadzone
  --corner tt -j 3`` on baa1f48 gave 12.19 to 16.44 mV upper (mean 14.11,
  0.95 mV rms) and 12.31 to 15.06 mV lower (mean 13.83, 0.75 mV rms), 12
  trials and 6 to 10 s each sample.

  The table deck was run alone at both currents through a scratch
  configuration that read each record with ``balance_table``. Against the
  200 ns deck the 300 ns deck moved no charge by more than 0.0007 nC
  (12.6617 to 12.6610 nC at -150 mV and 200 uA), no difference by more than
  2 uV and no droop by more than 0.0013 points, and the 100 ns deck moved
  them by up to 0.0025 nC and 0.0045 points. The model bench, run with three
  workers in place of four on e8d53b9 and on baa1f48, gave a
  residual_error_nc of 0.01458 and 0.01506 nC, droop of 0.16699 and 0.16695%
  at 200 uA and 0.17078 and 0.17077% at 1 mA, and the same thresholds. The
  two table runs are still its longest. Neither the whole CI nor ``signoff
  run`` was run.

Model
-----

The model (jalstim/model.py) takes its balance table from
benches/balance_table.sp, a deck of the subtractor, comparator and hold that
steps the electrode difference over 0 and 5 to 150 mV of both signs, one
frame each, with the injection in phase 2. The thresholds come from the
deadzone deck and the bridge's own charge from the stim deck, all at the
bench's corner, and the trains run on the whole circuit (``signoff sim
signoff/jalstim.toml model --corner tt``).

- **Table 3.6% above the whole circuit.** The first model bench run at tt,
  on the tree before d6c2798, put the model's residual 0.30 to 0.33 nC below the trains', residual_error_nc
  0.332 nC. The whole circuit's balance charge at 100 mV was 9.00 nC at
  200 uA, the table's 9.34 nC. The table deck had copied the engine bench,
  whose IBIAS is a 1 uA source with 100 MOhm to VDDA (39 nA more, which moves
  IABS by 1.8%), whose controls are ideal 20 ns edges (300 ns edges moved the
  charge by 0.7%), and whose SNK is a fixed source behind 120 Ohm (SNK at
  1.2 V instead of 4.45 V moved it by 2.4%). In d6c2798 the table deck took
  IBIAS from the same cascoded mirror as the whole-circuit fixture
  (benches/bias.spice), drove its controls through kit buffers and the
  chip's own level shifters, and saw SNK behind the 2.3 kOhm of two
  switches and the electrode, which the balance current also crosses. IABS
  at -100 mV became 3.6054 uA against 3.6049 uA in the whole circuit, and
  residual_error_nc 0.084 nC at tt.
- **SNK at 200 uA is set by the NMOS switch.** With that resistive SNK the
  model bench on d6c2798 still read 0.28 nC under the trains at ff_hot and
  200 uA, where the table gave 8.93 nC at -100 mV against the whole
  circuit's 8.66 nC. At
  200 uA the electrode sits high in phase 2, and the bridge's NMOS switch,
  its gate at VDDH, runs as a source follower that holds SNK near 4.09 V,
  1 V under the resistive estimate. The table deck now reaches SNK through a
  copy of that switch, which carries the stimulation current from a sink.
  A four-frame version of the deck then gave 8.64 nC at ff_hot and 9.00 nC
  at tt (whole circuit 8.66 and 9.00 nC) at 200 uA, and within 0.2% at 1 mA.
  The model bench on 81297bd then gave 0.022 nC at tt, 0.030 nC at ss_cold
  and 0.028 nC at ff_hot (``make long-train`` and ``make plots``), and
  0.022 nC in the CI run of the same commit.
- **Droop counted twice.** The first model, before d6c2798, took its droop from the droop
  deck, whose figure is mostly the static copy error at the hold switch
  opening (-0.94% at -100 mV) and which the table's charges already hold.
  The model now takes the droop from the table deck itself, as the fall of
  the balance current from 10 us into the injection to its last microsecond,
  scaled to the 130 us hold: 0.17% at 200 uA and 0.18% at 1 mA at tt. It
  only matters for phase 1, 60 us earlier after the opening.
- **Sampled noise.** ngspice has no periodic noise analysis and its devices
  make no noise in a transient, so the noise of a frame's sample is an
  estimate (benches/noise.sp, jalstim/noise.py): the subtractor's .noise
  at the compare tick's operating point, integrated over 1 Hz to 1 GHz and
  referred to the electrode by the low-frequency gain, and kT/C of the CDS
  and hold capacitors. At tt on the extracted subtractor and comparator it
  gives 0.098 mV rms, of which 0.078 mV is the subtractor, 0.059 mV the CDS
  capacitors and 0.0017 mV the hold capacitor (``signoff sim
  signoff/jalstim.toml noise --corner tt``). KLU refuses .noise, so the deck
  sets ``.options sparse`` after signoff's header. At a common mode of 1.75 V
  the NMOS halves of the input switches read nan, the kit's negative thermal
  noise of a fully-on g5v0d10v5 NMOS, so the deck runs at 3.0 V, where the
  gain is the same.
- **Long trains.** ``make long-train`` on 81297bd ran the model for 10,000
  frames at each current, one channel for each of the 400 samples of the
  mismatch runs above, from +100 mV and -100 mV in turn, with the sampled
  noise of 0.098 mV rms (an estimate from .noise and kT/C) and the
  parameters of a model bench run at tt, whose residual_error_nc was
  0.022 nC. After the sixth frame the largest residual was 1.704 nC at
  200 uA and 1.664 nC at 1 mA, and the 99.9th percentile 1.564 and 1.569 nC.
  No channel passed 8 nC, and the target exited 0. A channel drifts by
  q_bridge each frame until the difference crosses its own threshold, and is
  then balanced back, so the residual is bounded by its threshold times
  100 nF.

Planted faults
--------------

Each planted fault is a patch in tests/faults that signoff applies to a copy
of the project. The runs below were made on such copies, outside CI, before the
faults were entered.

- **hold_cap_halved.** Two of the hold's four 1 pF units left out of the
  layout script and the schematic. On the first release the droop at ff,
  70 C, 1.62 V and 4.5 V rose from 3.48% to 6.57%, over droop_low_supply's
  5% (``signoff sim signoff/jalstim.toml droop --corner ff_hot --at temp=70
  --at vdd=1.62 --at vddh=4.5`` after ``make layout`` on a patched clone of
  d6c2798), and the model's droop moved from 0.17% to 0.31% at 200 uA. Since
  the step compensation follows the array's drain instead of VDDA (5d3f406),
  the step and its cancellation are both charges on the hold node and scale
  together, and the same command on a patched copy gives 0.97% against 0.64%
  unpatched. hold_block reads 1.01% at tt and 0.68% at ss_cold there. No row
  sees the halved capacitor any more, so the fault is no longer caught. It
  stays in signoff/jalstim.toml and is listed in signoff/pending, and the
  design was not made weaker to catch it.
- **synchroniser_tick_late.** The second synchroniser flop loaded at the end
  of tick 4 instead of tick 3, so the first tick of phase 1 acts on the
  previous frame's decision. The sequencer bench counted 35 failures on the
  first release and 583 on the RTL with its two resets (``signoff sim
  signoff/jalstim.toml logic --corner tt`` on a patched copy of 920095f).
- **reset_stops_any_tick.** The synchronised rst_n stops the frame in any
  tick, so a reset in a phase cuts it. The sequencer bench counted 4658
  failures on a patched copy of 920095f.
- **keeper_gates_swapped.** The keeper's two gates swapped in the bridge,
  caught by function_corners. It also moves a figure of the model: the
  bridge's own charge in a frame, which the model adds each frame, went from
  0.003 nC to 18.5 nC at 1 mA and tt, and charge_error_pct to 37.1%
  (``signoff sim signoff/jalstim.toml stim --corner tt --at istim=1e-3`` on a
  patched copy of 1984311, bridge charge from jalstim.measure.bridge_charge).
- **shifter_off_wrong_side.** The level shifter's OFF pull-down sits on the
  other side of the latch, so OFF turns every switch on instead of off. With
  VDDH up before VDD, 3.51 nC crossed the electrode outside the phases at tt,
  over the startup row's 1 nC (``signoff sim signoff/jalstim.toml startup
  --corner tt`` on a patched copy of 182bc8a).
- **dd_via_missing.** The via that joins the copier diode's drain to its
  cascode left out of the hold's layout script, caught by the hold's LVS.
