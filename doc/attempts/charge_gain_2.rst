Charge gain, attempt 2: re-centred on the extracted core
========================================================

After the repair of the DC stack the gain was centred again, this time on the extracted core,
so that the two cap-high corners and ff_cold miss by about the same ratio. Cf and Ctest were
each drawn as four units of 11.26 um. On the schematic, four units of 11.31 um had given
0.940 mV/fC at tt, 0.829 at ss_hot, 0.832 at ss_cold and 1.072 at ff_cold.

The run was ``pulse`` at four corners on the extracted core, with the detector at 33 pF.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - charge gain (mV/fC)
     - 0.941
     - 0.831
     - 0.834
     - 1.073

The limit is 0.85 to 1.05 mV/fC. The spread is 1.291 to 1 against a window of 1.235 to 1.
This circuit was kept, and its units are the ones drawn now.
