Charge gain, attempt 3: two units of 16.07 um per capacitor
===========================================================

The MIM corner has an area term and an edge term. To cut the edge term, each capacitor was
drawn as two units of 16.07 um instead of four of 11.31 um, which keeps the area and halves
the perimeter per unit area.

The run was ``pulse`` at four corners on a copy of the schematic, with the detector at
33 pF.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - charge gain (mV/fC)
     - 0.938
     - 0.832
     - 0.834
     - 1.066

The limit is 0.85 to 1.05 mV/fC. The spread is 1.281 to 1, so the gain still misses at both
ends. The change was not kept, because two units cannot form the common-centroid array with
Ctest.

The kit's MIM area density is 2.231 fF/um2 at cap high and 1.778 fF/um2 at cap low, so the
area term alone spreads 1/Cf by 1.255 to 1. No unit size brings an untrimmed MIM feedback
capacitor inside the 1.235 to 1 window, so the row is out of reach.
