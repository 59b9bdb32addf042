Charge gain, attempt 1: four units of 11.23 um
==============================================

Cf and Ctest were each drawn as four cap_mim_m3_1 units of 11.23 um, sized so that the gain
sat near 0.94 mV/fC at tt once the loop gain had been raised and the cascode gates had their
filter capacitors.

The run was ``pulse`` at the corners on the schematic of the first cut, with the detector at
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
     - 0.835
     - 0.838
     - 1.067

The limit is 0.85 to 1.05 mV/fC. The spread from ff_cold to ss_cold is 1.28 to 1 against a
window of 1.235 to 1, so one end misses whatever the centre. Both cap-high corners miss low
and ff_cold misses high.
