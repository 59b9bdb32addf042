Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading
of the plan and the specification added three cases (15 to 17), a review of the first cut
added 18 to 26, a review of the repaired DC stack added 27 to 31, a review of the drawn core
and the model added 32 to 40, and two readings of the board-interface revision added 41 to 52. Each table keeps the
case, what was done about it and the run that covers it. The runs are ``signoff run
signoff/csa.toml`` unless a row says otherwise. Where a row describes the first cut, the fix
column says what the macro has now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A load rail that tracks OUT through a 1 ms low-pass starts at 0 V, so start-up takes
       13 to 17 ms against 2000 us.
     - serious
     - Every testbench holds the rail with a fixed source at the quiescent OUT that the deck
       finds in its own operating point. In ``startup`` the rail ramps with VDD.
     - ``startup`` row, every corner
   * - 2
     - A tracking rail carries no load current in ``.dc`` and ``.ac``, so the low point is never
       exercised.
     - serious
     - Same fixed rail. ``output_loop`` moves OUT 0.8 V low with a DC current into IN and
       prints the load current there (8.0 mA).
     - ``output_loop`` row at the low point
   * - 3
     - One VFB for every corner leaves Mf subthreshold at ss_cold and saturated at ff_cold.
     - serious
     - VFB is driven 1.05 V below the quiescent OUT of each deck. Mf is L/W 313 and sees
       0.7 to 1.1 V of overdrive at its IN end.
     - own rows ``decay_small`` and ``decay_full``; ``startup`` and ``function`` rows
   * - 4
     - A single n-well for Mf on IN couples its channel into Cf.
     - serious
     - Nine segments, each in its own n-well on its IN-side terminal in the drawn core,
       narrowest width. The model carries the chain as nine nonlinear segments with a
       capacitance on each inner node, fitted to the chain's I-V and transfer admittance.
     - ``charge_gain`` row; ``model_agreement`` row (0.015 % at worst)
   * - 5
     - A local loop three times faster than the main crossover has no margin at the low point
       with 20 pF.
     - serious
     - 7.4 pF on node A with a 200 ohm series resistor, sized at the low point.
     - ``output_loop`` row, both points, 0 to 20 pF of line
   * - 6
     - Main-loop margin near 46 degrees at 10 pF, ff_cold.
     - serious
     - Fold and output poles well above the crossover, cascode gates filtered, a small MOS
       capacitor on GAIN.
     - ``phase_margin`` row at 10, 20 and 33 pF
   * - 7
     - GAIN headroom negative at fs_hot.
     - serious
     - fs_hot is a corner. The DC shift between OUT and Mf's far end keeps GAIN still while
       IN moves with the PMOS corner. fs_hot is still the tightest corner for the PMOS
       cascode (0.130 V beyond saturation on the extracted core).
     - every row at fs_hot; own row ``stack_margin``
   * - 8
     - The reference's noise reaches the fold sink multiplied by the mirror ratio.
     - serious
     - RC filters on VBN and VBP, and also on VBNC, VBPC, VBO and VBB after the first noise
       run showed their replicas in the ENC. An AC check of the macro at the five corners put
       the VBN corner at 0.38 to 1.34 kHz and the VBP corner at 0.23 to 0.66 kHz.
     - ``enc`` row; per-device listing of ``noise``
   * - 9
     - The ENC budget left out the PMOS load and the kit's 1/f noise.
     - serious
     - ``noise`` prints each device's share. The input device, the PMOS load and the fold
       sink lead, as budgeted.
     - ``enc`` row, every corner
   * - 10
     - MS sized at ss_cold reaches only 7 mA at ss_hot.
     - serious
     - MS is 400/0.5. A one-device check at ss_hot gives 10 mA at VDS 1.0 V with its gate at
       1.26 V, well under VDD - 0.5 V. The full-scale step puts 7.9 to 8.1 mA into the line.
     - ``function`` row at ss_hot; own row ``follower_regulation``
   * - 11
     - The MIM corners spread the gain 1.30 to 1 against a 1.235 to 1 window.
     - serious
     - None within the specification. The gain is centred near 0.94 mV/fC at tt. The row is
       pending at the capacitor corners.
     - ``charge_gain`` row, pending
   * - 12
     - A fully-on nfet_g5v0d10v5 plate switch has negative thermal noise, so ENC reads low.
     - minor
     - ``noise`` fails on a negative or NaN entry. The plate switch is drawn at L = 4 um, where
       the kit gives it positive noise at every corner.
     - ``noise`` testbench
   * - 13
     - Centring left out the ballistic deficit, and stray capacitance from IN to TPLATE adds
       to Ctest.
     - minor
     - The gain is centred by MIM area on the simulated peak of the extracted core, which
       includes the deficit. The drawn core keeps the wiring from IN to TPLATE at 0.23 to
       0.30 % of Ctest.
     - ``charge_gain`` and ``test_gain_match`` rows; row ``stray`` of
       ``signoff/csa_core.toml``
   * - 14
     - Slips in the plan's figures.
     - minor
     - Corrected in the plan.
     - none needed
   * - 15
     - No row holds the 5 to 20 us decay, and Mf leaves triode on large pulses at ss_cold.
     - serious
     - Own rows ``decay_small`` (100 fC) and ``decay_full`` (full scale) at every corner. Mf
       is L/W 313 and VFB sits 1.05 V below the quiescent OUT, 0.19 to 0.46 V at the corners.
     - own rows ``decay_small``, ``decay_full`` and ``vfb_level``
   * - 16
     - Charge gain, phase margin and rise time are judged on the schematic although the
       specification asks for them extracted.
     - serious
     - The core is drawn in Magic, and every row of ``signoff/csa.toml`` runs on the whole
       macro with the extracted core in place and its estimated wire loads removed.
     - every row of ``signoff/csa.toml``
   * - 17
     - The rise-time row reads the 100 fC step only, while the output stage slews on a
       full-scale step.
     - serious
     - ``pulse.rise_ns`` is the slower of the 100 fC and the full-scale rise.
     - ``rise_time`` row

Review of the first cut
-----------------------

The first cut was read as a design is read at a review, with checks run on cases that no
testbench of the project covered at the time. The macro it describes had a 450/3 input
device, OUT equal to IN and VFB below VSS.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - VFB had to sit 0.32 to 0.76 V below VSS (sf, -40 C, 3.15 V gave -0.755 V), which no
       single-supply board gives and a standard pad does not hold. With VFB at 0 V the decay
       took 31 to 98 us.
     - serious
     - DC shift between OUT and Mf's far end, so IN sits 0.8 to 1.06 V above OUT and the
       input device can be 6000/0.5. VFB is 0.19 to 0.46 V at the corners and 0.17 to
       0.63 V at the crossings.
     - own row ``vfb_level``; ``make crossings``
   * - 19
     - Core nonlinearity at fs_hot: 29 dB of loop gain at 10 kHz, 0.35 % endpoint INL over
       nine charges. A model with only the output stage's nonlinearity would read near zero.
     - serious
     - The loop gain at 10 kHz is now 38 dB or more at every corner with 33 pF. A
       transistor linearity testbench measures eleven charges with its own row (0.065 % at
       worst). The model fits the core's gain and fold feedback against level, and its INL
       is held within 0.05 % of the transistors' by an own row (0.004 % at worst).
       Agreement is checked at 100 fC and at full scale.
     - own rows ``inl_transistor`` and ``inl_model_match``; ``inl`` and
       ``model_agreement`` rows; planted fault ``cascode_replica_ratio``
   * - 20
     - ENC at the hot crossings with low passives reached 1080 and 1093 e-, with the fold-sink
       resistors at 472 e- and the bias-filter resistors at up to 216 e-.
     - serious
     - The input device now runs at 17.6 to 24.3 mS, which divides every current noise at
       the fold node by six. The ENC is 310 to 406 e- at the corners and 314 to 416 e- at the
       crossings, kit as shipped, on the extracted core.
     - ``enc`` row; ``make crossings``
   * - 21
     - The line's rail had to stay within about 0.05 V below the die's own quiescent OUT, and
       OUT followed VDD at 0.96 V/V.
     - serious
     - OUT now follows VDD at 0.6 V/V. ``make rail`` sweeps the rail from 0.1 V below to 0.2 V
       above the quiescent OUT at every corner and records where the full-scale step holds
       within 1 %. The README states the tolerance.
     - ``make rail``, recorded in the README
   * - 22
     - The 100 fC step overshot by 12.8 % at ss_hot with a 10 pF detector.
     - minor
     - Phase margin at 10 pF is now 61.3 degrees or more at every corner. At ss_hot with
       10 pF the step peaks about 3 % above its settled value, and at 33 pF it does not
       overshoot, so the gain read at the peak is the settled gain there.
     - ``phase_margin`` row
   * - 23
     - A 0.3 V supply step moved OUT by 287 mV and held the amplifier clipped for about
       200 us.
     - minor
     - Inherent to an input device referred to VDD. The DC sensitivity is now 0.6 V/V and the
       README states it with the PSRR.
     - ``psrr`` stretch row; ``headroom`` prints the supply sensitivity
   * - 24
     - The TEST_EN inverter drives about 0.48 pF of switch gates, 25 times its comment.
     - minor
     - Comment corrected: about 0.5 pF, 2 to 3.5 ns edges, which is harmless because the test
       waits out the enable spikes.
     - ``test_mode`` row
   * - 25
     - The design log's noise breakdown at the hot corners left out the bias-filter resistors
       and understated the fold sink.
     - minor
     - Corrected from a rerun of the first cut's ``noise`` testbench.
     - none needed
   * - 26
     - The kit's MOS thermal noise reads low in ngspice (0.82 to 0.86 of Nyquist at
       VDS = 0), so the ENC from ``noise`` is optimistic.
     - serious
     - ``enc_restored`` copies the g5v0d10v5 cards with version 4.8, checks Nyquist on one
       NMOS and one PMOS within 2 %, and runs the noise testbench again. The datasheet
       quotes the larger of the two figures.
     - own row ``enc_restored``

Review of the repaired DC stack
-------------------------------

One reviewer who had no part in the repair read only the specification and the revised plan
(``doc/architecture.rst`` as it stood before the start-up aid), worked the corners and
crossings by hand and with one-device runs of the kit, and reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - The shifter's current is set by VDD and a resistor, not mirrored from IBIAS, and adds
       39 to 59 uA to the 0.2 mA of bias.
     - serious
     - Kept, and stated in the plan as an addition to the bias budget. A current from IBIAS
       would make the shift follow the resistor corner (about +-0.14 V) and drop VFB to
       about 0.04 V at sf, -40 C, 3.15 V with high resistors. The macro draws 9.97 mW at tt.
     - ``power`` row
   * - 28
     - The decay holds only if VFB follows OUT over temperature and supply. VFB held at its
       tt value gives about 23 us after a full-scale step at sf, -40 C, 3.15 V, cap high.
     - minor
     - The board derives VFB from the line's rail, which it holds at the quiescent OUT, and
       the plan and README say that VFB must follow it. Every testbench sets VFB this way at
       its own corner.
     - own rows ``decay_small`` and ``decay_full``
   * - 29
     - Start-up took up to 1.89 ms at ss_hot against 2000 us, and about 2.17 ms with the
       rail 42 mV below OUT.
     - minor
     - Start-up aid: a 4/1 PMOS with its gate on the follower's drain feeds F while the
       output is clipped high. ``startup`` gives 0.46 to 0.86 ms at the corners, and 0.84 ms
       at ss_hot with the rail 75 mV below OUT (one run of the start-up testbench with the
       rail's end level changed).
     - ``startup`` row
   * - 30
     - The PSRR stretch row misses by about 70 dB. Above the decay corner IN follows VDD and
       OUT follows with a gain of about Ctot / Cf.
     - minor
     - None, inherent to an input device referred to VDD. Stated in the plan and the README.
     - ``psrr`` stretch row
   * - 31
     - The port table covered only the locked corners. At fs, 85 C, 3.45 V IN reaches about
       2.73 V, OUT 1.67 V and VFB 0.62 V.
     - minor
     - The plan's port levels now cover the crossings, with fs at 85 C and 3.45 V added to
       the crossing sweep (IN 2.74 V, OUT 1.68 V, VFB 0.63 V).
     - ``make crossings``

The reviewer checked and found sound the input device's levels, the gain window's analysis,
the test-mode ratio, the VFB floor, MS at the low point, the load and cascode headroom, the
NMOS capacitor on GAIN, the fold pole and the noise budget (about 485 e- at fs_hot with all
MOS thermal noise restored). The main and local loop margins were not checked by hand.

Review of the drawn core and the model
--------------------------------------

The landed macro with its core drawn and its model fitted was read as at a design review,
with checks outside the project's testbenches, an independent reading of the MIM extraction,
and the model run on cases it was not fitted on.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 32
     - The line's rail must follow each die: the quiescent OUT spans 1.22 to 1.68 V and sources
       only about 0.9 mA, so with the rail 0.1 V low the full-scale error is 8.9 % at tt and
       12.9 % at fs_hot.
     - serious
     - The quiescent OUT is held at a new pin VREF by a slow servo on the shifter's current.
     - own ``board`` rows on the level, the full-scale error and the follower change
   * - 33
     - VFB must follow each die. Held at its tt level the full-scale decay is 27.3 us at ss_cold.
     - serious
     - On-chip decay bias ``csa_decay``, a replica of one Mf segment on F, with the VFB pin kept as an
       override.
     - own ``board`` decay rows with VFB open
   * - 34
     - PSRR -30.5 to -32.4 dB at 100 kHz, because IN follows the input device's source.
     - serious
       (stretch row)
     - The input branch's PMOS side on its own pin VDDI, filtered on the board.
     - ``psrr`` stretch row
   * - 35
     - Magic's tech file has no place for the MIM plate, so about 12 fF per unit of metal4 over
       metal3 inside the capacitor was extracted and then subtracted together with about 0.5 fF
       of real sidewall.
     - serious
     - Extraction with a build-time copy of the tech file that places the plate between metal3
       and metal4, the subtraction dropped, bottom-plate strips off the active units.
     - ``csa_core`` stray row and ``test_gain_match`` on the corrected extraction
   * - 36
     - The model has one pole: its rise is 37 to 53 % slow, it cannot overshoot, and beyond 1.2 pC
       it drives OUT below VSS.
     - moderate
     - Second pole fitted to the crossover and margin of ``loop``, output clamp, valid range stated.
     - own model rows on the rise time and on the gain at 10 pF
   * - 37
     - The planted model fault is caught only through the fit's own guard, and ``fit_stage`` and
       ``level_currents`` have no tests.
     - minor
     - INL printed before the guard, the residual as an own row, tests on a synthetic table, the
       capacitors read from the fixture.
     - ``tests/model_fit.test``; the model fault
   * - 38
     - ``pulse`` sizes the full-scale charge from the 100 fC peak, which holds 2 to 6 % of overshoot
       at 10 to 15 pF.
     - minor
     - The charge is sized from the 100 fC step read through a 30 ns settling probe, and the
       full-scale step is read through the same probe; at 10 pF the full-scale error is 0.03 to
       0.19 % (``pulse`` at tt, ss_hot, ff_cold, fs_hot).
     - ``pulse`` at 10 pF
   * - 39
     - Mf's n-well junctions are in neither the schematic nor the extraction.
     - minor
     - See the design log entry on the well junctions.
     - decay rows
   * - 40
     - 10 nA of detector leakage lengthens the full-scale decay to 21.5 us at ss_hot.
     - minor
     - The decay bias keeps 5 to 20 us with 1 nA, and the datasheet states the decay against
       leakage.
     - ``board`` decay rows with 1 nA

Review of the board-interface revision
--------------------------------------

One reviewer who had no part in it read the first statement of the revision with the
specification and worked its corners by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 41
     - A fast start by preset or by the size of the error fails: a preset needs 3.5 ms, and an
       8 pC overload would trip an error-size mode and lift the baseline by about 125 mV.
     - serious
     - Fast mode timed from power-up, the servo's correction rate clipped in slow mode.
     - ``startup``; ``board`` rows on overload recovery and the pulse train
   * - 42
     - Servo noise at F was thought to reach OUT at gain 1. It passes through Mf in the shaping
       band, but at DC the trim moves OUT one to one.
     - moderate
     - Trim filtered below 1 kHz, the new blocks' noise listed device by device.
     - ``noise`` and ``enc_restored`` rows
   * - 43
     - Mf's gate has little room at ss_cold, where IN is 2.0 V.
     - serious
     - No series element in the input branch, the decay bias sized at ss_cold first.
     - ``vfb_level`` row; ``board`` decay rows
   * - 44
     - The shifter follows VDD at about 0.46 V/V and reaches OUT at about -24 dB at 100 kHz.
     - serious
       (stretch row)
     - Shifter current from IBIAS mirrors and a trim source held on a capacitor to VDD.
     - ``psrr`` per-pin figures
   * - 45
     - One RC on an own input pin would need 5.6 ms for 71 dB and start in 22 to 32 ms.
     - moderate
     - A second-order board network of at most 40 ohm in the PSRR and start-up testbenches.
     - ``startup`` and ``psrr`` rows

The reviewer found sound the servo's sign, the stack with OUT held at VREF, the power of the
new parts and the effect of 1 nA of leakage.

Review of the board-interface plan as built
-------------------------------------------

One reviewer who had no part in the design read only the specification and the plan
(``doc/architecture.rst``, Board interface), worked the corners by hand and checked numbers on
single kit devices in ngspice and on a behavioural model of the servo loop.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 46
     - With two sections of 20 ohm and 6.8 uF the network's slow pole is 356 us, so VDDI is within
       10 mV only at 2.14 ms and the servo would still be in fast mode at 2000 us.
     - serious
     - Two sections of 20 ohm and 4.7 uF (slow pole 246 us, within 5 mV at about 1.6 ms) and the
       timer's end placed after that. The third section the reviewer proposed is not used,
       because the board network is second order, so the input path gives about -40 dB and the
       stretch row is at its limit.
     - ``startup``; ``servo`` testbench (mode-change time)
   * - 47
     - T of 1 ms in slow mode needs a tail near 1.5 nA with 40 pF, not tens of nA, and the 1 %
       undershoot needs T of 2 ms at a 20 us decay.
     - serious
     - Slow-mode T of 2 ms or more at the corner with the largest trim transconductance, fast-mode
       damping checked at both ends of the trim range.
     - ``servo`` testbench; ``board`` rows
   * - 48
     - The trim span has no margin once the replica draws its current from F: at IN = 2.7 V,
       VREF = 1.35 V and low resistors the shifter needs 41.9 uA against 42 uA.
     - serious
     - Trim span widened, checked at the crossing with the highest IN and low resistors.
     - ``board`` level row; crossings
   * - 49
     - Under a 10 kHz train of full-scale pulses a symmetric clip lifts the baseline by 40 to 92 mV,
       close to what the follower can source.
     - moderate
     - The correction for OUT below VREF is clipped at about a tenth of the other direction, and
       the row's limit is taken from the output stage.
     - ``board`` train row
   * - 50
     - The PSRR budget was not closed: the bias block stays at -29.3 dB, the new shifter source has
       no figure, and ceramic capacitors lose 30 to 50 % at bias.
     - moderate
       (stretch row)
     - ``psrr`` prints the rejection of each supply pin and the macro's own with VDDI on VDD; the
       datasheet states the network's capacitance as an effective value.
     - ``psrr`` stretch row
   * - 51
     - At sf and -40 C the on-chip VFB could sit under 0.1 V, where the replica's sink leaves
       saturation.
     - moderate
     - Kept diode-connected: a drain lifted by an NMOS follower kept the sink's current at any
       level and put VFB at 0.06 V at ss_cold. The diode's level is 0.18 V at ss_cold and 0.12 V at
       sf, -40 C (schematic core with the VDDI drop), where the sink is still saturated.
     - ``vfb_level`` row; crossings
   * - 52
     - A driven VFB of 1.0 V cuts Mf off at low IN (4.5 Gohm at sf, -40 C).
     - minor
     - The datasheet states the usable override range per corner.
     - datasheet

The reviewer found sound the network's drop and attenuation, the stack headroom with OUT at
VREF (PMOS cascode 0.12 V or more), the shift span, the mode change's charge injection, the
overload recovery estimate (about 0.23 ms, 14 mV), the replica's tracking over the corners,
the override current, the ENC estimate (under about 470 e- restored) and the power
(about 10 mW).
