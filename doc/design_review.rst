Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading
of the plan and the specification added three cases (15 to 17). The table keeps each case,
what was done about it and the run that covers it. The runs are ``signoff run
signoff/csa.toml`` on the schematic unless a row says otherwise.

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
     - VFB is driven 2.1 V below the quiescent OUT of each deck. Mf is L/W 400 so it keeps
       about 1 V of overdrive.
     - own rows ``decay_small`` and ``decay_full``; ``startup`` and ``function`` rows
   * - 4
     - A single n-well for Mf on IN couples its channel into Cf.
     - serious
     - Nine segments, each in its own well on its IN-side terminal, narrowest width. The
       layout and the distributed model are not built yet.
     - ``charge_gain`` row; ``model_agreement`` is pending
   * - 5
     - A local loop three times faster than the main crossover has no margin at the low point
       with 20 pF.
     - serious
     - 7.4 pF on node A with a 450 ohm series resistor, sized at the low point.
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
     - fs_hot is a corner. The input device is 450/3 and the follower 1000/1 to win headroom.
       fs_hot is still the tightest corner for the PMOS side.
     - every row at fs_hot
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
     - The gain is centred by MIM area on the simulated peak, which includes the deficit. The
       stray limit (0.5 % of Ctest) belongs to the layout, which is not drawn yet.
     - ``charge_gain`` and ``test_gain_match`` rows
   * - 14
     - Slips in the plan's figures.
     - minor
     - Corrected in the plan.
     - none needed
   * - 15
     - No row holds the 5 to 20 us decay, and Mf leaves triode on large pulses at ss_cold.
     - serious
     - Own rows ``decay_small`` (100 fC) and ``decay_full`` (full scale) at every corner. Mf
       is L/W 400 and VFB sits 2.1 V below the quiescent OUT, which is below VSS at every
       corner (about -0.3 to -0.7 V).
     - own rows ``decay_small`` and ``decay_full``
   * - 16
     - Charge gain, phase margin and rise time are judged on the schematic although the
       specification asks for them extracted.
     - serious
     - Not built yet. When the core is drawn, these three testbenches must run on the whole
       macro with the extracted core in place, with its estimated wire loads removed. Listed
       in ``signoff/pending``.
     - pending
   * - 17
     - The rise-time row reads the 100 fC step only, while the output stage slews on a
       full-scale step.
     - serious
     - ``pulse.rise_ns`` is the slower of the 100 fC and the full-scale rise.
     - ``rise_time`` row
