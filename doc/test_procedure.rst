Production test
===============

With TEST_EN asserted, the transmission gate in ``csa_test`` connects TEST to TPLATE, the
driven plate of Ctest, and the switch that grounds the plate opens. Ctest is four MIM units
(1 pF nominal) interleaved with the four units of Cf in one common-centroid array, and its
other plate is IN. A 10 mV step on TEST therefore puts about 10 fC on IN, and OUT falls by
about 9.8 mV. The tester reads that output step, and we define the test-mode gain as the
output step divided by 10 mV times Ctest at the die's corner. With TEST_EN low the plate is
grounded and TEST has no path to IN.

Every figure on this page comes from ngspice on the macro with the extracted core
(``build/extracted/csa_core_sim.spice``) and the other five blocks as schematics, at the five
corners of the sign-off (tt at 3.3 V and 27 C, ss_hot at 3.15 V and 85 C with high passives,
ff_cold at 3.45 V and -40 C with low passives, ss_cold at 3.15 V and -40 C with high passives,
fs_hot at 3.15 V and 85 C). Three recorded runs give them, and ``make test-procedure`` repeats
all three.

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - Run
     - Command
     - Gives
   * - sequence
     - ``signoff sim build/procedure/test_sequence.toml test_sequence --corner
       tt,ss_hot,ff_cold,ss_cold,fs_hot --out build/procedure/test_sequence``
     - settling, reading and test-mode gain, 33 pF on IN
   * - sequence at 10 pF
     - the same with ``--at cdet=10p --out build/procedure/test_sequence_10p``
     - the load on IN
   * - mismatch
     - ``signoff sim signoff/csa.toml test_mode --samples 20 --corner
       tt,ss_hot,ff_cold,ss_cold,fs_hot --out build/procedure/test_mode_mismatch``
     - tolerance against the direct charge gain

``signoff sim`` runs only the testbenches of a configuration, so the make target writes
``build/procedure/test_sequence.toml``, which includes ``signoff/csa.toml`` and adds
``bench/test_sequence.sp``. None of these runs is part of CI.

Set-up
------

The figures hold for the testbench fixture, so the load board reproduces it.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Pin
     - Connection during the test
   * - VDD
     - the supply under test, 3.15 to 3.45 V
   * - VDDI
     - from VDD through two sections of 20 ohm and 4.7 uF
   * - IBIAS
     - 100 uA into the pin
   * - OUT
     - 100 ohm to a rail at 1.35 to 1.45 V, 10 pF of line capacitance
   * - VREF
     - tied to that rail through 1 kohm
   * - VFB
     - open
   * - IN
     - 33 pF to VSS and nothing else
   * - TEST
     - 50 ohm source, 0 V idle, then a 10 mV step with a 1 ns edge
   * - TEST_EN
     - 50 ohm source, 0 V, then VDD with a 1 ns edge

The connections above are those of the board interface. The figures below come from ``make
test-procedure`` on the macro before it, with the rail and VFB set per die, and were not
rerun with the servo and the decay bias.

Sequence
--------

1. Ramp VDD, IBIAS and the rail together within 1 ms with TEST and TEST_EN at 0 V, and wait
   10 ms, which is well past the servo's change to slow mode (at most 2.7 ms after the start
   of a 1 ms ramp). A slower ramp leaves OUT away from VREF for tens of milliseconds.
2. Assert TEST_EN and wait 10 us.
3. Average OUT over the 1 us that ends 10 ns before the step. This is the baseline.
4. Step TEST from 0 to 10 mV.
5. Take the minimum of OUT within 2 us of the edge. This is the peak.
6. The output step is the baseline less the peak. Divide it by 10 mV times Ctest at the die's
   corner to get the test-mode gain.

``test_sequence`` follows these steps with wider waits. Its power-up is a run of its own
(8 ms, TEST_EN low). The enable and the step start from the quiescent point, with TEST_EN
asserted at 1 us and TEST stepped at 61 us. Releasing TEST and TEST_EN after the reading was
not simulated.

Settling
--------

After power-up the DC loop charges the input node through Mf, so OUT approaches its
quiescent level slowly (see the start-up section of the architecture note). The testbench
records when OUT last leaves a band of 10 uV around that level. The band is 0.1 % of the test
step, so what is left of the approach cannot move the reading by more than that.

The TEST_EN edge kicks OUT by 10 to 13 mV, as much as the test step itself, and the kick is
back within 0.1 mV of the baseline after 27 to 43 ns. A small negative tail follows and decays
with the feedback time constant. Its peak sits at or above the 10 uV band, so the time to
settle within the band is set by the tail. At ss_cold the tail just stays inside it.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Sequence run, 33 pF on IN
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - power-up, OUT within 10 uV (ms)
     - 2.05
     - 3.27
     - 1.27
     - 5.37
     - 2.41
   * - enable spike above the baseline (mV)
     - 11.56
     - 12.75
     - 10.46
     - 12.58
     - 11.33
   * - enable spike below the baseline (mV)
     - 0.12
     - 0.13
     - 0.10
     - 0.12
     - 0.12
   * - spike back within 0.1 mV (ns)
     - 39
     - 35
     - 39
     - 27
     - 43
   * - tail, largest from 1 us on (uV)
     - -15
     - -11
     - -19
     - -10
     - -16
   * - after enable, OUT within 10 uV (us)
     - 4.7
     - 3.6
     - 4.5
     - 0.03
     - 5.8

The waits of the sequence, 10 ms and 10 us, are about twice the slowest figures with either
load on IN. Those are 5.79 ms at ss_cold and 5.9 us at fs_hot, both with 10 pF (see Load on
IN). The crossings of the specification's ranges were not run with this testbench.

Reading the step
----------------

The peak comes 37 to 99 ns after the edge, well inside the 2 us window. OUT then decays with
the feedback time constant, so the peak is taken as the minimum in the window and not as a
sample at a fixed delay.

Ctest at a corner follows from the kit's MIM corner parameters, the capacitance per area
``sw_cap_mim_ca`` (Ca) and the edge term ``sw_cap_mim_dw`` (dW), in the same expression that
the kit's model uses:

   Ctest = 4 Ca (W + dW) (L + dW), with W = L = 11.26 um

``test_mode`` and ``test_sequence`` both compute Ctest this way from the parameters that the
corner loads, never from the circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Sequence run, 33 pF on IN
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - Ca (fF/um2)
     - 2.00
     - 2.23
     - 1.78
     - 2.23
     - 2.00
   * - dW (um)
     - 0.150
     - 0.245
     - 0.055
     - 0.245
     - 0.150
   * - Ctest (pF)
     - 1.042
     - 1.181
     - 0.912
     - 1.181
     - 1.042
   * - output step (mV)
     - 9.832
     - 9.853
     - 9.815
     - 9.868
     - 9.776
   * - peak after the edge (ns)
     - 91
     - 37
     - 79
     - 83
     - 99
   * - test-mode gain (mV/fC)
     - 0.944
     - 0.835
     - 1.077
     - 0.836
     - 0.939

Note that the output step stays within 1 % over the corners while the test-mode gain moves
from 0.835 to 1.077 mV/fC. The step measures Ctest against Cf and the amplifier between
them, and the gain in mV/fC comes only from the Ctest that is put into the division. On
silicon, Ca and dW at the die's corner must come from outside this test, for example from a
measurement of the wafer's MIM capacitance. Dividing by the tt value instead would give 0.939
to 0.948 mV/fC at every corner (computed from the same steps).

Tolerance against the direct charge gain
----------------------------------------

``test_mode`` puts 10 fC on IN through the testbench's 1 pF injection capacitor at 10 us and
applies the 10 mV test step at 85 us. Both steps are read as the baseline 10 ns before the edge
less the minimum after it, and the testbench prints the difference between the two gains.
Each sample draws the kit's local mismatch of every MOS device and MIM unit, with fixed seeds,
20 samples a corner. Ctest in the division is the corner's value, as on a tester.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Mismatch run, 20 samples a corner
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - direct charge gain (mV/fC)
     - 0.9409 to 0.9418
     - 0.8313 to 0.8354
     - 1.0724 to 1.0739
     - 0.8335 to 0.8342
     - 0.9348 to 0.9370
   * - test-mode gain (mV/fC)
     - 0.9433 to 0.9443
     - 0.8332 to 0.8368
     - 1.0754 to 1.0773
     - 0.8354 to 0.8362
     - 0.9371 to 0.9391
   * - test-mode gain above direct (%)
     - 0.23 to 0.29
     - 0.17 to 0.24
     - 0.27 to 0.33
     - 0.19 to 0.26
     - 0.23 to 0.29
   * - worst difference (%)
     - 0.29
     - 0.24
     - 0.33
     - 0.26
     - 0.29

The test-mode gain reads high in every sample, and the spread within a corner is under
0.08 %. The offset is of the size of the stray capacitance from IN to TPLATE, 0.23 to 0.30 %
of Ctest in ``signoff run signoff/csa_core.toml``, which adds to the test injection and not
to the direct one. A tester can therefore take the test-mode gain as the charge gain within 0.33 %, and the
locked row ``test_gain_match`` holds the difference within 2 % at every corner. The
comparison was run with 33 pF on IN only.

Load on IN
----------

In the system IN carries the detector, and every testbench puts 33 pF there. With 10 pF the
main loop is faster, and the minimum after the step falls 11 to 18 ns after the edge, on an
overshoot, so the reading comes out high.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Sequence run at 10 pF
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - output step (mV)
     - 10.295
     - 10.607
     - 9.921
     - 10.382
     - 10.377
   * - peak after the edge (ns)
     - 14
     - 16
     - 15
     - 11
     - 18
   * - test-mode gain (mV/fC)
     - 0.988
     - 0.898
     - 1.088
     - 0.879
     - 0.996
   * - above the 33 pF reading (%)
     - 4.7
     - 7.7
     - 1.1
     - 5.2
     - 6.2
   * - enable spike above the baseline (mV)
     - 19.9
     - 21.8
     - 18.2
     - 22.1
     - 19.4
   * - power-up, OUT within 10 uV (ms)
     - 3.24
     - 4.71
     - 2.09
     - 5.79
     - 3.13
   * - after enable, OUT within 10 uV (us)
     - 4.8
     - 3.8
     - 4.5
     - 0.03
     - 5.9

The load board must therefore hold 33 pF from IN to VSS. The main loop is shown stable for
10 to 33 pF only, and no run covers IN with the pad and probe capacitance alone.

What the test cannot see
------------------------

- The absolute MIM capacitance. Ctest tracks Cf, so the output step barely moves when both
  shift together, and the charge gain in mV/fC is only as good as the Ca and dW supplied for
  the die.
- The detector. Its capacitance, its connection to IN and its leakage are outside the
  injection, which acts on the die's side of IN.
- The decay and its bias. The reading ends at the peak, within 0.1 us, long before the 5 to
  20 us decay acts, so a fault in the decay bias or a change in Mf is not seen. The decay after the test
  step could be read, but this procedure does not, and no run here gives limits for it.
- Full scale. The test moves OUT by under 10 mV and the line current by about 0.1 mA, so the
  linearity over 0.8 V, the output stage's regulation up to 8 mA and the headroom at full scale
  are not exercised.
- Noise. Transient simulation in ngspice carries no device noise, so the ENC is not checked,
  and the number of steps that a tester must average for a given scatter is not derived here.
- The tester's own step. The reading scales with the step at the TEST pin, so a 1 % error in
  the 10 mV becomes a 1 % error in the gain. The pin draws no DC current, so the source's
  resistance does not matter once the plate has charged.
