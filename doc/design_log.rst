Design log
==========

Each entry is a design failure met while bringing up ``csa``, first the first cut and then
the repair of its DC stack. Unless said otherwise, the runs are ``signoff sim
signoff/csa.toml BENCH --corner CORNER`` or plain ngspice runs of the project testbenches on
the schematic, one corner at a time, with the kit models loaded as ``signoff sim`` loads
them.

Charge gain off its centre
--------------------------

- Symptom: the first ``pulse`` run at tt gave 0.862 mV/fC against the 0.94 mV/fC centre.
- Cause: four MIM units of 11.4 um make 1.07 pF, and the input's finite loop gain, Mf's
  channel and the ballistic deficit add about 0.09 pF of effective feedback capacitance.
- Fix: units of 10.87 um, then 11.23 um once the loop gain had been raised and the gain had
  moved to 1.00 mV/fC. ``test_mode`` computes Ctest from the same unit size.
- Run: ``pulse`` at tt: 0.939 mV/fC at 10.87 um, 1.003 after the loop-gain work, 0.918 at
  11.23 um, and 0.938 once the cascode gates had their larger filter capacitors.

Fold-sink bias filter off at ss_cold
------------------------------------

- Symptom: in the operating-point check over the five corners, the fold sink carried
  1.05 mA instead of 1.6 mA at ss_cold and the filtered gate VBNF sat 0.42 V below VBN.
- Cause: the filter resistor was an NMOS with its gate on VDD. With its channel near 2.2 V
  and VDD at 3.15 V it has no overdrive at ss_cold, so the leakage of the filter capacitor
  set the gate voltage.
- Fix: every filter resistor that sits near 2 V is a PMOS with its gate on VSS. The one filter
  near 1.1 V (VBB) keeps an NMOS with its gate on VDD.
- Run: operating-point check (quiescent point loop of the pulse testbench followed by
  ``op``) at tt, ss_hot, ff_cold, ss_cold and fs_hot. VBNF now equals VBN within 1 mV.

Output-stage current source in triode
-------------------------------------

- Symptom: I1 gave 0.87 mA instead of 1.2 mA at tt, so the follower ran at 0.56 mA.
- Cause: the MC replica in ``csa_bias`` sat at the same density as MC, which put DF only
  0.17 V below VDD, and the VBO diode ran at a much larger VSD than I1.
- Fix: the MC replica runs at eight times the density of MC, which keeps about 0.4 V across
  I1, and the VBO diode is 15 % narrower to make up for its larger VSD.
- Run: operating-point check at the five corners. I1 is 1.14 to 1.21 mA.

GAIN headroom at fs_hot
-----------------------

- Symptom: with the input device at 800/2 the main loop gain at 10 kHz was 15 dB at fs_hot
  (38 dB at tt) and the PMOS cascode had 0.12 V across it.
- Cause: the kit's fs parameters speed up the PMOS, so the input device's VSG, which is the
  whole budget for the follower's VGS and the two PMOS devices above GAIN, drops to 1.26 V.
- Fix: the input device is 450/3, the PMOS load is three 1000/8 devices, the follower is
  1000/1, and the replica of the PMOS cascode is sized so the load keeps about 0.35 V. The
  loss of input transconductance (3.3 mS against 5.6 mS) is taken in the ENC budget.
- Run: ``loop`` testbench at tt, fs_hot and ss_cold, and the operating-point check.

Low open-loop gain and full-scale error at tt
---------------------------------------------

- Symptom: the full-scale error was 1.05 % at tt (limit 1 %) and the full-scale step was larger
  than the small-signal gain predicts.
- Cause: the open-loop gain was about 930. L = 0.5 um cascodes and a load at the edge of
  saturation gave 290 kohm at GAIN. The gain rose as GAIN swung down and the load gained
  headroom, so the large step saw more gain than the small one.
- Fix: cascodes at L = 1 um, then L = 2 um for the NMOS cascode, a wider and longer fold sink,
  and about 0.35 V across the load.
- Run: ``loop`` testbench (loop gain at 10 kHz from 26 dB to 38 dB at tt), then ``pulse`` at tt.

Slow settling tail
------------------

- Symptom: the 100 fC step rose to 57 % in 20 ns and then crept to its peak over 150 ns, for a
  10 to 90 % rise of 54 to 73 ns over the corners.
- Cause: the cascode gates were fed straight from diode-connected replicas. The swing at GAIN
  and the fold node kicked them through the cascodes' gate capacitance, and the bias nodes
  relaxed with their own slow time constants.
- Fix: RC filters on both cascode gates, with 30 pF MOS capacitors so that a full-scale swing
  moves them by less than 4 mV.
- Run: ``pulse`` at the five corners, 12 to 19 ns of rise. The later GAIN capacitor (see the
  phase margin entry) brought it to 14 to 21.5 ns.

Negative noise of the plate switch
----------------------------------

- Symptom: the noise testbench stopped on a negative density from the device that grounds the
  test plate.
- Cause: the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise at short lengths. In a
  one-device check it read negative at L = 0.5 and 1 um and positive at L = 2 um and longer; at
  L = 2 um it was still negative inside the macro at ff_cold.
- Fix: the plate switch is 40/4. A one-device operating point with 1 mV across it gives 255 to
  546 ohm over the corners, so it grounds the 1.1 pF plate within 0.6 ns.
- Run: one-device ``.noise`` check at the five corners, then ``noise`` at every corner.

Bias noise in the ENC
---------------------

- Symptom: ENC of 2430 e- at tt and 2990 e- at ss_hot, led by the VBO diode and the PMOS that
  feeds the NMOS cascode replica.
- Cause: only VBN and VBP were filtered. The 1/f noise of the small replica devices reached
  I1 and the cascode gates at the full mirror ratio.
- Fix: RC filters on VBO, VBB, VBNC and VBPC as well, and 40 pF on VBNF so that the filter
  resistor's own noise at 160 kHz stays small.
- Run: ``noise`` at tt. The ENC fell to 904 e-, led by the input device.

Local loop margin at the 0.8 V-low point
----------------------------------------

- Symptom: the local loop had 42 degrees of margin at the 0.8 V-low point with 10 pF of line
  at tt (limit 45 degrees).
- Cause: the transconductance of MS is about three times higher there, which pushed the
  crossover to 96 MHz, close to the output pole.
- Fix: a 450 ohm poly resistor in series with the 7.4 pF compensation capacitor on node A,
  for a zero near 50 MHz.
- Run: ``output_loop`` at tt with 0 and 20 pF of line: 88 and 64 degrees.

Feedback device in saturation on a full-scale step
--------------------------------------------------

- Symptom: with Mf at L/W 250 the decay after a full-scale step took 15.5 us against 10.4 us
  after 100 fC.
- Cause: at the VFB that gives a 10 us decay, Mf had about 0.65 V of overdrive, so it left
  triode when OUT fell 0.8 V below IN.
- Fix: nine segments of 0.42/18.67 (L/W 400) with VFB 2.1 V below the quiescent OUT, which
  gives about 1 V of overdrive.
- Run: ``pulse`` at tt with VFB offsets of 2.0 and 2.15 V, then the five corners.

Start-up slowed by the bias filters
-----------------------------------

- Symptom: after the filters on the cascode gates were added, OUT took 2.3 to 4 ms to settle
  after the supply ramp, and at ff_cold it had not settled after 5 ms.
- Cause: the filter resistors were PMOS devices with their gates on VSS and their bodies on
  VDD. From a discharged capacitor they start below threshold, so the 30 and 40 pF filter
  capacitors charged through a few nanoamperes.
- Fix: every PMOS filter resistor has an NMOS in parallel with its gate on VDD. The NMOS
  charges the filter at power-up, and the PMOS keeps the resistance at ss_cold.
- Run: ``startup`` at the five corners, 0.96 to 1.52 ms.

Phase margin at 10 pF
---------------------

- Symptom: 50 degrees at ss_hot and 53.8 to 55 degrees at tt, ss_cold and fs_hot with a 10 pF
  detector, after the fold sink was widened to 2000/2.
- Cause: the wide sink loaded the fold node, which pulled its pole toward the crossover.
- Fix: the sink is 1280/2 (two devices of 640), and the MOS capacitor on GAIN is 0.19 pF.
- Run: ``loop`` at every corner and detector: 54.5 degrees at ss_hot with 10 pF, 58.5 degrees
  or more everywhere else. The DC-stack repair closed the row (62.4 degrees or more).

Full-scale error at the hot corners
-----------------------------------

The full-scale error depends on two things that pull against each other: the open-loop gain
at the quiescent point, which is lowest at fs_hot where the PMOS side has the least headroom,
and the overshoot of the small-signal step, which is largest at ss_hot. The attempts so far:

1. Fold node lowered by a smaller replica ratio (1.3 times the sink's degeneration drop
   instead of 1.42). Error 3.4 % at ss_hot.
2. Sink degeneration cut from 500 to 400 ohm, sink widened, NMOS cascode at L = 2 um, and the
   fold node referred to a replica of the quiescent input level. Error 2.2 % at ss_hot,
   0.26 % at tt, 0.93 % at fs_hot.
3. GAIN capacitor raised from 75 fF to 0.43 pF. Error 0.40 % at ss_hot but 1.97 % at fs_hot.
   A PMOS cascode at L = 2 um on top of that gave 0.02 % at ss_hot, 1.29 % at fs_hot and
   4.5 % at ff_cold. Neither was kept.

The circuit as it stands (0.19 pF on GAIN, sink 1280/2) meets the row at four corners and
misses it at fs_hot with 1.86 %. Mf at L/W 500 with VFB 2.3 V below OUT did not move the
figure, so the feedback device is not the cause. Runs: ``pulse`` at the five corners for each
attempt, and ``signoff run signoff/csa.toml`` for the kept circuit. The DC-stack repair closed
the row (0.18 % at fs_hot).

Charge gain at the capacitor corners
------------------------------------

The gain is set by the drawn MIM area. Four units of 11.23 um give 0.938 mV/fC at tt, 0.835
and 0.838 mV/fC at the two cap-high corners and 1.067 mV/fC at ff_cold. The spread between
ff_cold and ss_cold is 1.28 to 1, wider than the 1.235 to 1 window, so one of the two ends
misses whatever the centre. This is the first recorded attempt at the row.

ENC at the hot corners
----------------------

1. Filters on every bias gate (2430 to 904 e- at tt).
2. 40 pF on the fold-sink gate filter (the filter resistor's own noise at 160 kHz).

At ss_hot and fs_hot the ENC is 1028 and 1052 e-. A rerun of the first cut's ``noise`` at
those two corners lists the input device at 625 and 621 e-, the three PMOS load devices at
505 and 487 e- together, the sink's resistors at 472 and 485 e-, the sink devices at 271 and
330 e-, the VBP filter's resistors at 118 and 131 e- and Mf at 122 and 128 e-. The load and
the input device work at the overdrive that the GAIN headroom allows, so a further cut needs
headroom that the hot corners do not have. Runs: ``noise`` at every corner. The DC-stack
repair below closed this row.

VFB below VSS
-------------

- Symptom: the first cut needed VFB 0.32 to 0.76 V below VSS, and the input device's 3.3 mS
  left the ENC over 1000 e- at the hot corners and the full-scale error at 1.86 % at fs_hot.
- Cause: OUT equalled IN through Mf, so one level had to give Mf its overdrive, leave the
  PMOS load its headroom under GAIN and let OUT swing 0.8 V down. The input device was shrunk
  to hold IN low.
- Fix: ``csa_shift`` puts F, Mf's far end, at OUT + (VDD - VSG) 6/13 and the input device
  grows to 6000/0.5. IN rises to 2.0 to 2.5 V while GAIN keeps its place.
- Run: ``headroom`` and ``pulse`` at the five corners. VFB is 0.19 to 0.46 V.

Main loop too fast after the input grew
---------------------------------------

- Symptom: 46 degrees of phase margin at 10 pF and tt, a crossover of 54 MHz, and a
  full-scale error of 3.3 % with the follower's current moving 7.7 %.
- Cause: six times the input transconductance with the first cut's 0.19 pF on GAIN. The
  step settled in 6 ns, before node A of the output stage could follow, so the follower's
  current sagged during the peak.
- Fix: the MOS capacitor on GAIN went to 100/8 and then 130/8 (about 3.2 pF).
- Run: ``loop`` and ``pulse`` at tt, then at every corner. Phase margin 62.4 degrees or more
  at 10 pF, full-scale error under 0.2 %.

Full-scale error at ss_hot after the repair
-------------------------------------------

- Symptom: 1.56 % at ss_hot, the other corners under 0.6 %.
- Cause: the 100 fC step overshot by about 1 % at 33 pF, so its peak read the gain high, and
  the NMOS cascode had 0.32 V at the 0.8 V-low point, where the resistor corner lifted the
  fold node.
- Fix: the sink's degeneration went from 400 to 267 ohm (units of 4.27 kohm, also in the
  reference and the branch sinks of ``csa_bias``), the fold reference from eleven to nine
  units, and the GAIN capacitor to 130/8.
- Run: ``pulse`` at the five corners, 0.003 to 0.18 %.

Local loop margin at the low point
----------------------------------

- Symptom: 40.5 to 45.8 degrees at the 0.8 V-low point at tt (limit 45 degrees).
- Cause: OUT now sits 0.2 to 0.3 V lower, MS runs at a smaller VDS at the low point, and the
  450 ohm series resistor on node A left too much loop gain at 370 to 600 MHz.
- Fix: 200 ohm (``res_generic_po`` 1/4).
- Run: ``output_loop`` at the five corners, 55 degrees or more.

Decay and VFB margins
---------------------

- Symptom: with L/W 300 and VFB 1.10 V below OUT the small decay at ff_cold was 5.15 us
  (limit 5 us) and VFB at ss_cold 0.135 V (limit 0.1 V).
- Cause: Mf's overdrive spreads with the PMOS threshold, the mobility and the shift.
- Fix: VFB 1.05 V below OUT and L/W 313. The decay runs from 5.7 us (ff_cold, 100 fC) to
  18.4 us (ss_hot, full scale).
- Run: ``pulse`` at the five corners.

PMOS load at the edge of saturation
-----------------------------------

- Symptom: the PMOS load had 0.098 to 0.11 V beyond VDSAT at every corner in ``headroom``.
- Cause: the cascode replica in ``csa_bias`` gave the load only about 0.33 V.
- Fix: the replica went from W = 2 to 1.8, which gives the load about 0.36 V. The PMOS
  cascode keeps 0.126 V at fs_hot.
- Run: ``headroom`` at the five corners, 0.105 V or more.

Slow start-up after the repair
------------------------------

- Symptom: 1.89 ms at ss_hot against the 2000 us row.
- Cause: IN now settles about 2.3 V up, charged through Mf while the amplifier is clipped,
  and OUT can rise only 0.12 V above the line's rail, so F leads IN by little at the end.
- Fix: a 4/1 PMOS from VDD to F with its gate on the follower's drain, which falls by about
  1 V only while the output is clipped high.
- Run: ``startup`` at ss_hot, tt and ff_cold: 852, 650 and 453 us. The device passes 0.76 nA
  at fs_hot in normal operation.

Extracted core eight times slower
---------------------------------

- Symptom: ``pulse`` at tt took 3 min 52 s with the extracted core against 30 s on the
  schematic, which would have put the mismatch rows far over the CI budget.
- Cause: Magic extracts every 20 um finger as a device of its own, 613 MOS instances in all.
- Fix: ``tools/merge_fingers.tcl`` merges fingers of one gate, body, size and drain-source
  pair into instances of up to 1000 um with nf, W and the junction terms summed. Every wiring
  capacitance is kept. Tests in ``tests/merge.test``.
- Run: ``pulse`` at tt on both netlists gave the same figures to five digits (0.89331 mV/fC
  before the MIM term below was taken off) in 38 s.

MIM plate term in the extraction
--------------------------------

- Symptom: on the extracted core the stray from IN to TPLATE read 4.25 to 5.51 % of Ctest
  (limit 0.5 %), the test-mode error 4.81 % at tt (limit 2 %) and the charge gain 0.893 mV/fC
  against 0.940 on the schematic.
- Cause: Magic with the kit's technology file puts 11.98 fF between the plates of every
  cap_mim_m3_1 unit of 11.31 um, on top of the kit's device. A lone unit drawn by the kit's
  generator, with no wiring at all, extracts with it. This entry first took the term for a
  second count of the plate's edge. It is mostly the top plate's metal4 over the bottom plate,
  which the kit's tech file does not see shielded by the plate (see "MIM plate missing from the
  plane order" below), and about 1.3 fF of it is fringe and sidewall to the unit's own metal.
  A narrower top contact still left at least 0.7 % with the kit's file.
- Fix, since replaced: ``layout/mim_unit.tcl`` extracted a lone unit of the core's size in every build, and
  ``tools/deembed_mim.tcl`` takes its plate term off the wiring between the plates of every
  unit of the core, and refuses a unit of another size or less wiring than the lone units
  carry. Tests in ``tests/deembed.test``. The macro's configuration and the core's own use
  this netlist, and signoff's DRC, LVS and pex still read the layout as drawn.
- Run: ``signoff run signoff/csa_core.toml``: stray 0.23 to 0.30 %. ``test_mode`` at tt on the
  macro: 0.26 %.

Stale reference unit
--------------------

- Symptom: after the unit size moved from 11.31 to 11.26 um, ``make extract`` stopped with
  "MIM of another size than the reference".
- Cause: ``layout/mim_unit.tcl`` loaded the cell left in ``build/layout`` by the last run
  instead of drawing a new one.
- Fix: the script deletes its old cell and netlists before it draws.
- Run: ``make extract``.

Planted shift fault out of date
-------------------------------

- Symptom: the first ``.ci/run`` in a fresh clone ended in SIGNOFF FAIL on ``faults``: the
  patch of ``shift_unit_missing`` no longer applied.
- Cause: the patch was written before the start-up aid was added to ``csa_shift``, so its
  context lines had moved.
- Fix: the patch was made again against the current shifter. Applied to a copy, it still
  drives ``stack_margin`` to -0.026 V at fs_hot.
- Run: ``signoff sim signoff/csa.toml headroom --corner fs_hot`` on a patched copy, then
  ``.ci/run`` in a fresh clone.

Saturation margin at a crossing
-------------------------------

- Symptom: ``make crossings`` gave 0.099 V of saturation margin on the PMOS load at ff,
  -40 C, 3.45 V with high passives, against the project's own 0.1 V.
- Cause: the PMOS cascode replica at W = 1.8 um gave the load about 0.36 V. A try at 1.75 um
  moved the margins the wrong way, because 1.8 um is the edge of a model bin and the replica's
  VSG steps there.
- Fix: the replica is 1.65/1, which shares the top headroom between the load at ff_cold and
  the cascode at fs_hot. The crossing is kept as a row in ``signoff/csa_crossing.toml``.
- Run: ``headroom`` at the five corners and the six crossings, 0.115 V or more.

Charge gain at the capacitor corners, attempts two and three
------------------------------------------------------------

2. After the DC-stack repair the gain was centred again on the extracted core, so that the
   cap-high corners miss by about as much as ff_cold. Units of 11.26 um give 0.941 mV/fC at
   tt, 0.831 at ss_hot, 0.834 at ss_cold and 1.073 at ff_cold, a spread of 1.291 to 1. Run:
   ``pulse`` at the four corners on the extracted core. On the schematic, units of 11.31 um
   had given 0.940, 0.829, 0.832 and 1.072.
3. The edge term of the MIM corner was cut by drawing each capacitor as two units of
   16.07 um instead of four of 11.31 um, the same area. The gain was 0.938 at tt, 0.832 at
   ss_hot, 0.834 at ss_cold and 1.066 at ff_cold, a spread of 1.281 to 1. Run: ``pulse`` at
   four corners on a copy of the schematic. It was not kept, because two units cannot form the
   common-centroid array with Ctest and the gain still misses at both ends.

The area term alone spreads 1/Cf by 2.231 / 1.778 = 1.255 to 1, so no unit size brings an
untrimmed MIM feedback capacitor inside the 1.235 to 1 window. The row stays pending with
0.831 to 1.073 mV/fC.

Model fit of the core gain
--------------------------

- Symptom: the first model testbench stopped at ss_hot, ss_cold and fs_hot on its own check of
  the fit residual. The core's gain against level had an RMS residual of 5.1 % at ss_hot,
  against the 2 % the testbench allows.
- Cause: the inverse gain was fitted as a quadratic in GAIN. The core compresses at both ends
  of the swing (the PMOS load near the top, the NMOS cascode near the bottom), which a
  quadratic cannot follow.
- Fix: a sixth-order polynomial, fitted on the level centred and scaled to -1..1, over 25
  levels instead of 19. The residual is 0.01 to 0.32 %.
- Run: ``signoff sim`` of the model testbench at the five corners, model against the
  extracted core.

Model charge gain 0.7 % high
----------------------------

- Symptom: with the core modelled as a single pole with its mid-band gain (4300 at tt), the
  model's charge gain was 0.61 to 0.75 % above the transistors' at every corner, its INL a
  third of theirs at ss_hot (0.024 % against 0.065 %), and its decay about 6 % faster.
- Cause: two effects missing from the model. The fold node follows GAIN by about 1/190 at
  10 kHz, so the input device's 1.48 pF from IN to FOLD feeds back like 8 fF more of Cf, and
  that ratio grows toward the bottom of the swing, which is where the core compresses. Apart
  from that, F follows OUT by 0.93 to 0.96 rather than 1, because the shifter's mirror has a
  finite output resistance, so the chain's current for a given step is smaller. An AC
  comparison at 250 kHz showed the transistors' input side needing 23 pF more than the core
  block's capacitances when FOLD was left free.
- Fix: the core testbench holds FOLD and measures the IN-to-FOLD capacitance; the closed-loop
  sweep reads the fold ratio against level beside the gain; the shifter sweep reads F against
  OUT and the shifter's source resistance. The model carries all three.
- Run: model testbench at the five corners. Gain error 0.007 to 0.015 %, INL within 0.004 %
  of the transistors' (``signoff run signoff/csa.toml``).

Decay bias gate coupled the step into IN
----------------------------------------

- Symptom: with the replica's gate wired straight to Mf's gates, the 100 fC step gave
  0.9265 mV/fC at tt against 0.9467 mV/fC with VFB held at the same level, and the
  full-scale decay fell from 15.5 to 9.9 us.
- Cause: the replica's source is F, which steps with OUT, so its gate steps too. Mf's
  gate-to-channel capacitance then carries part of the step into IN, like extra feedback
  capacitance.
- Fix: MOS resistors of about 10 Mohm and 1.8 pF between the replica's gate and VFB. Mf's
  gates follow F only over the decay, which still shortens the full-scale decay, and the gain
  comes back to 0.9461 mV/fC.
- Run: a copy of the pulse testbench with the decay bias in place of the VFB source, tt,
  five corners for the decays, schematic core, VDDI through 40 ohm.

Gate filter too slow for the hot full-scale decay
-------------------------------------------------

- Symptom: with 10.8 pF on VFB (filter near 110 us) the full-scale decay at ss_hot was 18.6 us,
  7 % under the 20 us limit.
- Cause: with the gate held through the whole decay, Mf's channel near F loses overdrive on a
  full-scale step exactly as with a board source on VFB.
- Fix: 1.8 pF (filter near 18 us). The full-scale decay at ss_hot is 17.9 us and the gain moves
  by 0.05 %.
- Run: same testbench copy, five corners.

Lifted replica drain pushed VFB to VSS
--------------------------------------

- Symptom: with the replica's drain lifted above its gate by an NMOS follower, VFB sat at
  0.062 V at ss_cold and 0.005 V at sf, -40 C, 3.15 V.
- Cause: the lift keeps the sink's current, and even raises it by 24 % through the sink's
  larger VDS, at the corners where IN is lowest. The diode-connected replica's sink leaves
  saturation there instead and caps the overdrive.
- Fix: the replica stays diode-connected. VFB is 0.175 V at ss_cold and 0.124 V at sf, -40 C.
- Run: same testbench copy at the five corners and the six crossings of
  ``sweeps/crossings.toml``.

MIM plate missing from the plane order
--------------------------------------

- Symptom: with the MIM plate shielding metal4 from metal3, the core as drawn read 7.76 fF
  from IN to TPLATE, 0.75 / 0.66 / 0.85 % of Ctest at tt / ss_hot / ff_cold, against the
  2.72 fF (0.23 to 0.30 %) of the de-embedded netlist.
- Cause: the kit's Magic tech file orders the MIM plate (cap1) after every metal, so Magic
  extracts the top plate's metal4 over the bottom plate as about 10.5 fF per 11.26 um unit.
  The lone-unit subtraction also took off 0.53 fF of real sidewall from the top plate to the
  kit unit's bottom-plate metal4 strip and 0.80 fF of fringe from the top plate's metal4 edge
  onto the bottom plate's 0.2 um margin, and it could not see the term where IN's own metal
  crosses a plate.
- Fix: ``tools/mim_tech.tcl`` writes a copy of the kit's tech file to ``build/tech`` with
  cap1 between metal3 and metal4, and ``layout/extract_core.tcl`` extracts the core with it.
  The subtraction and its tests are gone. The active units use a copy of the kit's unit with
  the strip and the bottom plate's extension under it cut off, and with the top contact over
  80 % of the plate, which keeps the fringe of its metal4 edge off the margin. The metal4
  joins across the row gap are 0.5 um wide. ``make mim-unit`` extracts both units alone.
- Run: ``make mim-unit``: kit unit 1.335 fF plate to plate beyond the device, active unit
  0.262 fF. ``signoff sim signoff/csa_core.toml core_stray`` at the three corners: 2.39 fF,
  0.230 / 0.203 / 0.263 % at tt / ss_hot / ff_cold, and ``signoff run
  signoff/csa_core.toml`` passes with its planted fault caught. With the plate shielding but
  the kit's unit and 3 um joins the figure had been 0.75 / 0.66 / 0.85 %, and with the strip
  off and narrow joins but the full top contact 0.35 / 0.31 / 0.40 %. On the macro at tt the
  pulse testbench gave 0.942 mV/fC (0.9417 on the de-embedded netlist) and ``test_mode``
  0.22 % (0.27 %).

Mf's well junctions left out
----------------------------

- Symptom: the n-well of each of Mf's nine segments, tied to its IN-side terminal (IN, F1 to
  F8), has a junction to the substrate that neither the schematic nor the extraction holds.
  Magic's node records give each well 58.24 um2 and 41.14 um, which the kit's n-well diode
  (``sky130_fd_pr__model__parasitic__diode_pd2nw`` in the combined library, the n-well model
  with the nwdiode parameters) puts at about 18 fF at 2.4 V reverse.
- Cause: the kit's Magic tech file extracts no device between an n-well and the substrate,
  and signoff's LVS reads the GDS with that file. A diode in ``circuit/csa_core.spice`` fails
  LVS ("0 in the layout, 9 in the schematic"). A diode only in the project's extracted netlist
  fails the check that this netlist is an extraction of the cell ("9 in the layout, 0 in the
  schematic"), in ``signoff run --only pex`` and in ``signoff sim`` alike.
- Fix: none that passes sign-off. The junctions stay out of both netlists.
- Run: on a copy with the nine diodes in both netlists (LVS failing), ``pulse`` at ss_hot
  gave a decay of 14.38 us after 100 fC and 18.41 us after a full-scale step, against 14.41
  and 18.34 us without them.

Model chain singular at the first operating point
-------------------------------------------------

- Symptom: once the model's output was limited to the stage's swing, ngspice reported a
  singular matrix at an inner node of the model's discharge chain in the first operating
  point of the linearity testbench, and the model testbench stopped on it.
- Cause: Newton starts from 0 V on every node. OUT then sits at the lower limit, every
  segment of the chain is off, and the eight inner nodes carry no conductance. Before the
  limit, the first step drove OUT far enough to turn the chain on.
- Fix: 1 pS across each segment of the model's chain, which leaves the DC point unchanged.
- Run: ``signoff sim`` of the model testbench at tt.

Model loop at 10 pF
-------------------

- Symptom: with the second pole and the unity-gain frequency fitted to the crossover and
  margin of ``loop`` at 33 pF, the model's loop gain at 10 pF read about 1.2 dB above the
  transistors' at 10 MHz, and its peak gain after 100 fC at 10 pF was 4.6 % high at tt.
- Cause: FOLD falls 3.85 times as far as IN rises (tt), up to a pole near 151 MHz, so the
  input device's 1.48 pF from IN to FOLD acts as about 7 pF on IN in the loop's band. The
  core block holds FOLD and cannot show it.
- Fix: the core block runs again with FOLD free, and the model carries that gain and pole on
  the fold charge. ``loop`` runs at 10 pF as well, and the remaining difference goes into IN's
  capacitance (-1.6 pF at tt, -1.4 pF at ss_hot).
- Run: ``signoff sim`` of the model testbench at tt, and ``loop`` at 10 pF in plain ngspice
  on the same run folder (crossover 29.4 MHz, margin 65.1 degrees).

Model peak gain at 10 pF
------------------------

- Symptom: with the loop fitted at both detectors (10 pF margin 66.3 degrees against the
  transistors' 65.0 at tt), the model's peak gain after 100 fC at 10 pF is still 2.5 % above
  the transistors' at tt, and its rise there is 26 % slow. At ss_hot the 33 pF charge gain
  reads 0.63 % high, where the one-pole model had read 0.012 %.
- Cause: the transistors' step is better damped than a two-pole loop of the same crossover
  and margin. At 10 pF and tt their overshoot falls from 3.4 % at 10 fC to 1.6 % at 100 fC,
  while the model's stays near 4.3 %, so part of it is a large-signal effect. At 10 fC the
  model's peak is 0.9 % above the transistors'. With the line's 100 ohm raised to 1 Mohm the
  transistors' 100 fC and 10 fC steps agree within 0.1 %, so the large-signal part comes
  from the output stage sinking the line's current (about 0.95 mA for 100 fC), whose local
  loop the model holds as a static transfer. The input device's exponential was added to the
  model (its slope fitted from the core block) and moves the model's peak by 0.1 % only.
- Fix: none yet. The output stage needs its local loop in the model, fitted against the
  load current. The ``model_agreement_10p`` row is pending.
- Run: ``signoff sim`` of the model testbench at tt and ss_hot. The 10 fC steps and the run
  without the line are the testbench's step decks at tt in plain ngspice, with the charge
  divided by ten or a copy of the fixture.

Model servo as a pure integrator
--------------------------------

- Symptom: with the ten-pin model, the operating point of the linearity testbench on the
  model failed (gmin and source stepping), ngspice reported a singular matrix at the model's
  trim node and VREF, and the 100 fC step was not measured.
- Cause: the servo was written as tservo dtrim/dt = OUT - VREF alone, so at DC the trim
  node's own row carries no term in trim.
- Fix: the servo keeps the finite DC gain that the transistors show. The closed loop from
  VREF to OUT gives 0.9983 at 10 mHz at tt, a loop gain of 596, and the model's
  tservo dtrim/dt = OUT - VREF - trim/k is fitted to it. The fit fails on a sweep that starts
  too high to show that gain.
- Run: ``signoff sim signoff/csa.toml model --corner tt``, then the model's linearity deck in
  plain ngspice in the same run folder with the refitted card.

Model operating point with VFB open
-----------------------------------

- Symptom: the model's operating point in the fixture reaches its solution only by source
  stepping. Dynamic and true gmin stepping fail, which ngspice logs as warnings.
- Cause: the servo and the decay bias together. With VFB driven by a source, or with the
  servo's gain set to 1e-3, gmin stepping completes.
- Fix: none. Source stepping converges at tt, ss_hot and ff_cold, and the quiescent check
  (OUT within 5 mV of the rail) and the figures read after it show the point is the right one.
- Run: op-only copies of the model's linearity deck at tt in plain ngspice, three variants.

Servo wind-up at power-up
-------------------------

- Symptom: ``startup`` at tt ended with OUT at 0.074 V and IN at 3.0 V, where the input device
  is off. The servo had driven the trim to over 70 uA.
- Cause: while IN charges through Mf, OUT is clipped high and does not answer the shift, so
  the integrator kept raising the trim. When IN reached its level the shift was far too
  large, OUT went to its low clip, and the slow correction for OUT below VREF (a tenth of the
  other direction) could not undo it before the timer chose slow mode.
- Fix: a symmetric fast transconductor that runs only in fast mode, a floor on TRIM (XPK)
  near 60 uA of trim, and a start-up hold that keeps the trim at the floor until about 1 ms,
  so F is high while IN charges. The slow transconductor keeps the 1 to 10 clip.
- Run: ``signoff sim`` of ``startup`` at the five corners on the schematic core, 1205 to
  1500 us.

Mode change stepped OUT by 13 mV
--------------------------------

- Symptom: at the change to slow mode OUT rose 11 to 13 mV within 100 us at tt, and later the
  slow servo drifted OUT by 8 mV away from VREF at ss_hot.
- Cause: when the fast tail stopped, the fast mirror's diode kept sourcing its gate charge
  into TRIM for tens of us (about 60 fC). In slow mode XPK, with its gate still biased, passed
  0.2 to 0.4 nA of subthreshold current from TRIM, several times the slow transconductor's
  clip.
- Fix: XFS pulls the fast mirror's gate to VDD in slow mode, XPKS pulls XPK's gate to VDD, and
  XPK is 1/1 so that its gate swing couples less charge.
- Run: ``servo`` at the five corners, a step of 2.0 to 3.3 mV.

Schmitt inverter flipped during a time step
-------------------------------------------

- Symptom: in ``startup`` at ff_cold FAST fell at 1.05 ms with TIMER at 1.49 V, far below the
  rising threshold, and the servo then latched OUT low. Moving the flip by a different load
  or time step moved the failure to ss_cold in the servo testbench.
- Cause: inside its hysteresis band the inverter has two DC solutions, and with a few fF on
  its nodes a 1 us time step let Newton land on the other one.
- Fix: weak feedback devices (a narrow band), 0.3 pF on the inverter's output and a two-stage
  buffer to the mode switches, with the timer capacitor resized for the lower threshold.
- Run: ``startup`` and ``servo`` at the five corners, mode change at 1.68 to 1.97 ms.

Full-scale error on the schematic core
--------------------------------------

- Symptom: ``pulse`` gives a full-scale error of 1.36 to 1.78 % at the five corners on the
  schematic core with the servo in place (limit 1 %). The full-scale step has the small
  step's peak gain (0.948 mV/fC at tt), while the testbench sizes the charge from the
  exponential taken back to the peak (0.963 mV/fC), so the decay has a faster part in its
  first 0.5 us.
- Cause: not found. It is not the servo: the same error appears with TRIM held by a large
  capacitor in the testbench (1.59 % at tt), with VFB driven from a source 1.05 V below the
  rail (1.72 %), and with F loaded to follow OUT by 0.95 as the old shifter did (1.52 %).
- Fix: none yet.
- Run: ``pulse`` at the five corners (1.36 to 1.78 %) and the three variants at tt, schematic
  core.

Fast-mode offset at sf and -40 C
--------------------------------

- Symptom: at the sf_cold_low crossing OUT sat 42 to 67 mV below VREF in fast mode, and
  ``startup`` there failed its final check.
- Cause: the fast mirror's output cascode sat at the slow PMOS's two VSG below VDD, while TRIM
  sits only one VSG and the trim's degeneration below VDD, so the cascode left saturation and
  the sourcing side fell short.
- Fix: the fast mirror has no cascode. Its VSD error costs under 1 mV at the mode change.
- Run: ``startup`` at sf_cold_low (1002 us) and ``servo`` there with VREF at 1.45 V.

Settled gain read through the decay
-----------------------------------

- Symptom: sizing the full-scale charge from the 100 fC step taken back to the peak along an
  exponential through the readings at 1.5 and 2.5 us gave 0.965 mV/fC against a 0.941 mV/fC
  peak at tt, 33 pF, and a full-scale error of 2.5 %. A straight line through the readings
  0.3 and 0.6 us after the peak gave 1.4 %, the reading 0.3 us after the peak alone 0.95 to
  2.1 %, and the gain at 400 kHz 2.7 to 3.5 %.
- Cause: the distributed feedback resistor starts its discharge slowly and then speeds up,
  so no short piece of the decay extrapolates to the peak, and the peak itself carries a
  deficit of 1 to 3 % against the mid-band gain that the full-scale peak shares.
- Fix: both steps are read through a 30 ns low-pass probe outside the macro. It takes the
  ringing at a small detector out of the 100 fC peak and gives both peaks the same deficit.
- Run: ``signoff sim signoff/csa.toml pulse --corner tt,ss_hot,ff_cold,fs_hot --at
  cdet=10p,33p --samples 0``: full-scale error 0.014 to 0.19 % at both detectors.

Model step decks stalled at ff_cold
-----------------------------------

- Symptom: in the full sign-off run the model's 100 fC step deck at ff_cold ran for more than
  12 minutes, with ngspice taking time steps of a few fs 33 ns into the run, and had to be
  stopped. The same deck had finished in seconds on the model's own branch.
- Cause: the fitted model's stiff internal nodes drive ngspice's time step down before the
  charge arrives. Which corner stalls depends on the integration method: Gear cured ff_cold
  but then stalled tt and ss_hot in a fresh-clone CI run.
- Fix: the model's decks keep the trapezoidal rule and set vntol to 10 uV and abstol to
  0.1 nA. The stalled decks of both kinds then finish in under a second, with step levels
  within 0.01 % of the runs that finished before.
- Run: the stalled decks copied and run alone with each option, then ``signoff sim
  signoff/csa.toml model`` at the five corners (7.8 minutes on five cores).

Quiescent check stopped mismatch samples
----------------------------------------

- Symptom: 9 of the 100 mismatch samples of ``test_mode`` stopped at the shared quiescent
  check, which required OUT within 5 mV of the rail.
- Cause: the servo's weak-inversion pair has an input offset of 2.1 mV rms at tt, so some dies
  sit more than 5 mV from VREF. That is a property of the die, not a failed servo.
- Fix: the shared check allows 25 mV and prints the offset. The 5 mV limit stays on the
  nominal level, in the ``board`` row.
- Run: ``signoff run signoff/csa.toml``, ``test_mode`` at the five corners, 20 samples each.

Start-up after a slow supply ramp
---------------------------------

- Symptom: with VDD, IBIAS and the rail ramped over 10 ms, OUT was still up to 1.08 V below
  VREF 10 ms after the ramp at fs_hot. After a 3 ms ramp at ss_cold it sat 133 mV above VREF.
- Cause: the power-up timer charges from the bias as soon as the bias exists, and the Schmitt
  inverter's threshold scales with VDD, so fast mode ends before the supply is up. In slow
  mode the clipped servo corrects OUT below VREF at about 15 mV/ms.
- Fix: none in the circuit. The datasheet limits the supply ramp to 1 ms.
- Run: ``startup`` with its ramp set to 1, 3 and 10 ms in a copy of the deck, five corners,
  extracted core.
