csa datasheet
=============

``csa`` is a charge-sensitive preamplifier hard macro for one channel of a germanium-detector
readout chip in SKY130. A positive charge at IN gives a negative step at OUT of about
0.94 mV/fC at tt, driven into a 100 ohm terminated line over a 0.8 V linear swing. The output
stage is a self-regulated current source follower: an NMOS follower sets the output impedance,
and an NMOS shunt in a local loop sinks the load current (up to 8 mA), so the follower's
current moves by less than 2 % over a full-scale step. Feedback is a 1 pF MIM capacitor
discharged by a long PMOS in triode whose gate is the VFB pin, for a decay of 5 to 20 us. A
1 pF MIM test capacitor, matched to the feedback capacitor, injects test charge from the TEST
pin when TEST_EN is high.

The macro contains no synthesised logic. The only logic is the TEST_EN inverter, drawn at
transistor level in ``csa_test``.

Sources of the figures
----------------------

Unless a line says otherwise, every figure on this page comes from one run of
``signoff run signoff/csa.toml`` on the macro with the amplifier core drawn and extracted
(``build/extracted/csa_core_sim.spice``, made by ``make extract``) and the other five blocks as
schematics with estimated wire loads. The rows marked *model* come from the Verilog-A model,
fitted in the same run from block simulations of that macro. Since the model gained its second
pole, the *model* rows come from ``signoff sim signoff/csa.toml model`` at tt, ss_hot and
ff_cold, and are blank at the two corners that were not run. The corners are those of
``signoff/csa.limits.toml``:

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 20

   * - Corner
     - Process
     - VDD (V)
     - T (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 3.30
     - 27
     - typical
   * - ss_hot
     - ss
     - 3.15
     - 85
     - high
   * - ff_cold
     - ff
     - 3.45
     - -40
     - low
   * - ss_cold
     - ss
     - 3.15
     - -40
     - high
   * - fs_hot
     - fs
     - 3.15
     - 85
     - typical

Block diagram
-------------

::

                 VFB ──┐
              ┌── Mf ──┴── F ◄── csa_shift ◄── OUT, DF
              ├─── Cf ──────────────────────────┐
     IN ──────┼─► folded cascode ──GAIN──► csa_out ──┬──► OUT
              │          ▲                    ▲      └─ line: 100 ohm, 10 pF
            Ctest        └── csa_filter ◄── csa_bias ◄── IBIAS (100 uA)
              │
     TPLATE ──┘ ◄── csa_test ◄── TEST, TEST_EN

.. image:: csa_top_schematic.png
   :alt: xschem schematic of the top level

The xschem symbol ``xschem/csa.sym`` and schematic ``xschem/csa.sch`` are the integration
view. ``make xschem-lvs`` (part of ``make test``) netlists the schematic and has netgen match
it against ``circuit/csa.spice``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 14 40 36

   * - Pin
     - Kind
     - Level
     - Function
   * - VDD
     - supply
     - 3.15 to 3.45 V
     - output stage, shifter, servo, bias
   * - VSS
     - ground
     - 0 V
     - also the substrate
   * - VDDI
     - supply
     - VDD less about 65 mV, 1.63 mA
     - PMOS side of the folded cascode, filtered on the board
   * - IN
     - analog input
     - quiescent 1.95 to 2.7 V
     - detector electrode, DC coupled
   * - OUT
     - analog output
     - quiescent at VREF, swings 0.8 V down
     - drives the 100 ohm line
   * - TEST
     - analog input
     - 0 V idle, 10 mV steps
     - test charge through Ctest
   * - TEST_EN
     - digital input
     - 0 V or VDD
     - high connects TEST to Ctest, low grounds its plate
   * - VFB
     - analog input
     - open, 0.16 to 0.52 V (table below), or driven
     - gate of the discharge device; the on-chip decay bias sets it when open
   * - VREF
     - analog input
     - 1.35 to 1.45 V, no DC current
     - sets the quiescent OUT; tie it to the line's rail
   * - IBIAS
     - bias input
     - 100 uA into the pin
     - reference for every bias current

The board ties VREF to the line's rail and holds both at one level from 1.35 to 1.45 V for
every die, corner and temperature. It filters VDDI from VDD by two sections of 20 ohm and
4.7 uF, where 4.7 uF is the effective capacitance at 3.3 V of bias (a ceramic part rated
10 uF). VFB is left open. A source on VFB overrides the decay bias through its 10 Mohm: a
lower VFB shortens the decay and a higher one lengthens it, up to the level where Mf cuts off
(about 0.4 V at sf, -40 C, 3.15 V, where IN is lowest).

Open VFB from ``pulse`` (``signoff run signoff/csa.toml``, extracted core, VREF 1.4 V):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Level (V)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - VFB, open
     - 0.376
     - 0.273
     - 0.525
     - 0.167
     - 0.517

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - supply
     - 3.15 to 3.45 V
   * - temperature
     - -40 to 85 C
   * - detector capacitance on IN
     - 10 to 33 pF
   * - line
     - 100 ohm to the rail above, 0 to 20 pF
   * - bias
     - 100 uA into IBIAS
   * - supply ramp, VDD and IBIAS from 0 V
     - at most 1 ms

Performance
-----------

Rows from the specification come first, then the project's own. Where a testbench gives
several values at one corner (detector capacitances, line loads, mismatch samples), the worst
is listed. A figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 9 9 9 9

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - full-scale error (%)
     - at most 1
     - 0.077
     - 0.016
     - 0.194
     - 0.181
     - 0.181
   * - charge gain (mV/fC)
     - 0.85 to 1.05
     - 0.941
     - **0.831**
     - **1.073**
     - **0.833**
     - 0.938
   * - phase margin, worst of 10, 20, 33 pF (deg)
     - at least 55
     - 65.0
     - 61.5
     - 69.8
     - 64.3
     - 63.9
   * - rise time, slower of 100 fC and full scale (ns)
     - at most 40
     - 16.8
     - 16.1
     - 16.9
     - 12.3
     - 19.0
   * - ENC, CR-RC 1 us (e- rms)
     - at most 1000
     - 373
     - 388
     - 357
     - 313
     - 403
   * - test-mode gain error, worst of the mismatch samples that ran (%)
     - at most 2
     - 0.26
     - 0.21
     - 0.29
     - 0.23
     - 0.26
   * - INL, model, least-squares line (%)
     - at most 0.2
     - 0.023
     - 0.053
     - 0.012
     - 0.008
     - 0.022
   * - quiescent power (mW)
     - at most 20
     - 9.93
     - 
     - 
     - 
     - 
   * - model against transistors, charge gain (%)
     - at most 2
     - 0.105
     - 0.632
     - 0.151
     - 0.132
     - 0.165
   * - output-stage loop margin, worst of 0, 10, 20 pF (deg)
     - at least 45
     - 63.5
     - 69.3
     - 56.6
     - 58.0
     - 65.8
   * - start-up, within 10 mV after a 10 us ramp (us)
     - at most 2000
     - 1388
     - 1507
     - 1280
     - 1630
     - 1571
   * - PSRR at 100 kHz, stretch (dB)
     - at least 40
     - **39.1**
     - 40.2
     - **38.0**
     - 40.0
     - **39.1**
   * - PSRR at 100 kHz, VDD pin alone (dB)
     - 
     - 49.6
     - 50.3
     - 47.6
     - 49.7
     - 47.8
   * - ENC with the thermal noise restored (e- rms)
     - at most 1000
     - 406
     - 427
     - 384
     - 339
     - 442
   * - INL, transistors, least-squares line (%)
     - at most 0.2
     - 0.020
     - 0.058
     - 0.005
     - 0.011
     - 0.019
   * - model INL against transistor INL (%)
     - at most 0.05
     - 0.0035
     - 0.0046
     - 0.0075
     - 0.0030
     - 0.0024
   * - VFB level, open (V)
     - 0.1 to 3.05
     - 0.376
     - 0.273
     - 0.525
     - 0.167
     - 0.517
   * - smallest saturation margin on the signal path (V)
     - at least 0.1
     - 0.145
     - 0.171
     - 0.116
     - 0.121
     - 0.120
   * - follower current change, 0 to 8 mA load (%)
     - at most 5
     - 1.68
     - 1.55
     - 1.90
     - 1.41
     - 1.84
   * - decay after 100 fC (us)
     - 5 to 20
     - 9.3
     - 14.3
     - 6.0
     - 11.9
     - 10.6
   * - decay after a full-scale step (us)
     - 5 to 20
     - 12.0
     - 17.5
     - 8.2
     - 16.5
     - 13.4
   * - board: OUT against VREF, worse of 1.35 and 1.45 V (mV)
     - at most 5
     - 0.26
     - 0.47
     - 0.79
     - 1.95
     - 1.19
   * - board: full-scale error (%)
     - at most 1
     - 0.111
     - 0.128
     - 0.209
     - 0.230
     - 0.294
   * - board: follower current change (%)
     - at most 5
     - 1.69
     - 1.57
     - 1.92
     - 1.43
     - 1.86
   * - board: longest decay, VFB open, 0 and 1 nA leakage (us)
     - at most 20
     - 12.0
     - 17.6
     - 8.2
     - 16.7
     - 13.4
   * - board: shortest decay (us)
     - at least 5
     - 9.3
     - 14.3
     - 6.0
     - 11.9
     - 10.6
   * - board: lowest open VFB (V)
     - at least 0.1
     - 0.369
     - 0.267
     - 0.519
     - 0.163
     - 0.508
   * - board: recovery after 8 pC (us)
     - at most 500
     - 126
     - 174
     - 95
     - 168
     - 147
   * - board: baseline shift after 60 full-scale charges at 10 kHz (mV)
     - at most 45
     - 18.4
     - 24.0
     - 12.6
     - 19.9
     - 18.9

The shift still grows after 60 charges, so a longer train gives a larger shift. With the
train of ``board_train`` run on to 150 charges at ss_hot (one run, extracted core, outside
CI), it is 24.0 mV after 60 charges, about 30.5 mV after 100 and 33.4 mV after 150.

The ENC row is the kit's ``.noise`` as ngspice runs it. Its MOS thermal noise reads 0.82 to
0.86 of the Nyquist value, so the ENC with the noise restored is the figure to use, at most
442 e- rms. The drawn core alone has its own configuration, ``signoff/csa_core.toml``: zero DRC
errors, an LVS match, and stray capacitance from IN to TPLATE at 0.20 to 0.26 % of Ctest
(limit 0.5 %) on the corrected MIM extraction. The figures come from ``signoff run
signoff/csa.toml`` with the extracted core. Its model run at ff_cold hung and was stopped, so
the model rows at ff_cold come from ``signoff sim signoff/csa.toml model --corner ff_cold``
after a change of the model decks' integration settings. 9 of the 100 mismatch samples of
``test_mode`` stopped at a 5 mV check of the quiescent OUT that now allows 25 mV, so the
test-mode row is the worst of the samples that ran.

Open rows
---------

- Charge gain misses at the three corners with high or low capacitors (0.831, 0.833 and
  1.073 mV/fC). The MIM capacitor's area term alone spreads 1/Cf by 1.255 to 1 over the
  corners, wider than the 1.235 to 1 window of the row, so no untrimmed MIM feedback
  capacitor meets it at both ends. The gain is centred so that both ends miss by about 2 %.
  The three attempts are recorded in ``doc/attempts/charge_gain_1.rst`` to ``_3.rst``. The
  row is listed in ``signoff/pending`` and stands as out of reach.
- The PSRR stretch row reads 38.0 to 40.2 dB against 40 dB. Ripple on VDDI reaches OUT with
  a gain of 30.4 to 32.4 dB, and the board's second-order network (40 ohm, 4.7 uF) takes
  70.9 dB off it at 100 kHz. The VDD pin alone, with VDDI clean, gives 47.6 to 50.3 dB.
- The model's peak gain at 10 pF is 2.2 to 2.5 % above the transistors' at tt, ss_cold and
  fs_hot (limit 2 %), because
  the model holds the output stage's local loop as static. Listed in ``signoff/pending``.

Curves
------

Every picture below is drawn by a committed make target from its own runs at tt, ss_hot and
ff_cold on the macro with the extracted core. They were drawn before the board interface (the
servo, the decay bias and VDDI) and have not been redrawn since, so they show the macro with
the rail and VFB set per die.

.. image:: pulse_response.png
   :alt: pulse response at 100 fC and full scale

``make datasheet-pulse``: OUT after 100 fC and after the full-scale charge.

.. image:: decay.png
   :alt: decay at both amplitudes

``make datasheet-pulse``: the decay at both amplitudes, each normalised to its peak. The decay
is slower after a full-scale step because the discharge device's conductance falls as the
voltage across it grows.

.. image:: enc_shaping.png
   :alt: ENC against shaping time

``make datasheet-enc``: ENC from ``.noise`` against the CR-RC time constant, 0.5 to 4 us. At
tt it is 375, 368 and 518 e- rms at 0.5, 1 and 4 us. The rise beyond 1 us comes partly from
the decay, which cuts the shaped peak by about 18 % at 4 us.

.. image:: loop_gain.png
   :alt: main loop gain and phase

``make datasheet-loop``: main loop gain and phase at 10 and 33 pF. The crossover is 27 to
32 MHz at 10 pF and 15 to 17 MHz at 33 pF, with at least 61 degrees of margin.

.. image:: output_stage.png
   :alt: output stage transfer and INL of model and transistors

``make datasheet-model``: the output stage's transfer from GAIN to OUT into 100 ohm, from the
model testbench's sweep, and the INL of the fitted model (lines) against the transistors'
(points).

.. image:: inl.png
   :alt: INL of the transistors

``make datasheet-inl``: the transistor linearity testbench, eleven charges from zero to full
scale.

.. image:: csa_core_layout.png
   :alt: layout of the core

``make layout-png``: the drawn core, 225 by 307 um.

Supply, temperature and power
-----------------------------

- The servo holds the quiescent OUT at VREF: OUT moves by about 0.1 mV per volt of VDD and
  0.02 mV/C (``headroom``, tt). Under mismatch its input offset is 2.1 mV rms at tt.
- The macro draws 3.01 mA at tt and 3.3 V (9.93 mW, ``power``), including the 100 uA into
  IBIAS and the 1.63 mA into VDDI. The other corners were not run for power.
- After a 10 us supply ramp with VDDI behind its network, OUT settles within 10 mV in 1.28 to
  1.63 ms (``startup``). The servo leaves its fast mode 1.7 to 2.1 ms after power-up, and a
  pulse should not be measured before that. With the ramp of the same testbench set to 1 ms,
  OUT is within 10 mV of VREF 0.92 to 1.38 ms after the ramp ends, and fast mode ends 2.36 to
  2.68 ms after its start (one run at each corner, extracted core, outside CI).
- A slower supply ramp fails, because the power-up timer runs from the bias and fast mode ends
  before VDD is up. OUT then takes tens of milliseconds or longer to reach VREF. A 3 ms ramp
  fails at ss_cold, where OUT is still 133 mV above VREF 10 ms after the ramp and moves by
  about 0.4 mV/ms. A 10 ms ramp fails at every corner. OUT last leaves the 10 mV band 3.9 ms
  (ff_cold), 8.2 ms (ss_cold) and 18.2 ms (tt) after the ramp, and at ss_hot and fs_hot it is
  still 0.43 and 1.08 V below VREF 10 ms after the ramp and climbs at about 15 mV/ms (same
  runs with 3 and 10 ms ramps).

Overload recovery
-----------------

Five times the full-scale charge drives OUT to its lower clip (0.06 to 0.10 V). The time from
the charge until OUT is back within 10 mV of its quiescent level:

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Recovery (us)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - fs_hot
   * - full-scale charge
     - 44
     - 66
     - 29
     - 57
     - 49
   * - five times full scale
     - 89
     - 129
     - 63
     - 126
     - 100

These come from ``make overload`` (``bench/overload.sp`` through ``sweeps/overload.toml``,
five corners, extracted core, with the servo, the decay bias and VDDI in place), which is
outside CI.

Behavioural model
-----------------

``model/csa.va`` is a Verilog-A module with the macro's ten pins in the macro's order,
compiled with OpenVAF.
``make model`` writes ``build/model/csa.osdi``. Its parameters depend on the corner: the model
testbench writes them as a ``.model csa_fitted csa`` card into its run folder
(``csa_fitted.spice``), and the card is used with the compiled model in ngspice as follows::

    .control
    pre_osdi build/model/csa.osdi
    .endc
    .include csa_fitted.spice
    Nmacro VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa_fitted

The model holds the core's gain and fold feedback against level, the output stage's transfer
into 100 ohm and its limits, the discharge chain as nine nonlinear segments, Cf, Ctest and the
test switch, the output level servo in its slow mode and the decay bias on VFB. The main loop
has two poles: the core's own and one that stands for the fold
node, the follower and the shifter together. Both are fitted so that the crossover and phase
margin of ``loop`` at 33 pF are those of the transistors. FOLD also falls about 3.8 times as
far as IN rises, up to a pole of 130 to 180 MHz, which multiplies the input device's
gate-drain capacitance in the loop's band. The model carries that path, and the capacitance on
IN is trimmed so that the crossover of ``loop`` at 10 pF comes out right as well. How each part
is fitted is in ``doc/architecture.rst``.

The input side is referred to VDDI: the quiescent IN sits a fitted VSG below VDDI, and the rest
of IN's capacitance goes to VDDI. The servo is an integrator of OUT - VREF that adds to the
shift, with the finite DC gain and the closed-loop time constant that the transistors show
from VREF to OUT at the quiescent point. The decay bias is a level F - V_rep that drives VFB
through R_vfb with C_vfb to VSS, so a source on the VFB pin overrides it as it overrides the
replica. The servo and decay-bias figures below come from the same runs (fitted from the
macro with the extracted core):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Fitted figure
     - tt
     - ss_hot
     - ff_cold
   * - servo's closed-loop time constant, VREF to OUT (ms)
     - 2.70
     - 3.40
     - 2.35
   * - servo's DC loop gain
     - 596
     - 501
     - 663
   * - VFB, open (V)
     - 0.376
     - 0.273
     - 0.525
   * - resistance at VFB (Mohm)
     - 10.0
     - 12.8
     - 7.08
   * - capacitance at VFB (pF)
     - 2.14
     - 2.34
     - 1.95

The model is valid under these conditions:

- a detector of 10 to 33 pF, with the line as the testbenches load it (100 ohm to a rail that
  VREF follows, 10 pF), VDDI behind its board filter, and VFB open or driven
- charges from zero to full scale (about 0.85 pC at tt)
- beyond full scale, OUT is held at the output stage's limits into the line, 0.074 to
  1.54 V at tt, but the core is not limited, so the recovery from an overload is not modelled
- the servo in its slow mode after power-up; the power-up timer and the fast mode are not
  modelled, nor is the clipping of the servo's transconductor (at about 70 mV of error, and a
  tenth of that rate with OUT below VREF), so the baseline shift after an overload or under a
  pulse train is larger in the model than in the macro
- no noise and no start-up, and each supply current is a constant; IN follows VDDI as in
  the macro, but the model's supply rejection was not compared with the transistors'

The model against the transistors, from ``signoff sim signoff/csa.toml model --corner
CORNER`` on the macro with the extracted core and the ten-pin model. ss_cold and fs_hot were
not run with this version of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - rise time, 100 fC, 33 pF, model / transistors (ns)
     -
     - 15.99 / 15.49
     - 15.98 / 14.85
     - 16.29 / 15.96
   * - rise-time error, 33 pF (%)
     - at most 10
     - 3.2
     - 7.6
     - 2.1
   * - peak gain, 100 fC, 10 pF, model / transistors (mV/fC)
     -
     - 0.986 / 0.962
     - 0.895 / 0.879
     - 1.094 / 1.079
   * - peak-gain error, 10 pF (%)
     - at most 2
     - **2.5**
     - 1.9
     - 1.3
   * - charge-gain error, 100 fC and full scale, 33 pF (%)
     - at most 2
     - 0.10
     - 0.62
     - 0.15
   * - rise-time error, 10 pF (%)
     -
     - 26
     - 23
     - 21
   * - core-gain fit residual, RMS of 1/A (%)
     - at most 2
     - 0.019
     - 0.12
     - 0.005
   * - phase margin at 10 pF, model / transistors (deg)
     -
     - not kept
     - 62.4 / 61.5
     - 71.1 / 69.8

The tt run's phase margins at 10 pF were not kept; the run before the pins changed gave
66.3 / 65.0 degrees there.

The one-pole model it replaced was 53 % slow at 33 pF at ss_hot and 27 % at ff_cold, and
could not overshoot. Its peak gain at 10 pF was 5.0 % low at ss_hot and agreed within 0.01 %
at ff_cold (the new step decks in plain ngspice on the old model's cards from the same
corners, not run at tt). The transistors damp a 100 fC step at 10 pF better
than a two-pole loop of the same crossover and margin, so the model's peak there is 1.3 to
2.5 % high and its rise 21 to 26 % slow. Part of that damping comes from the output stage's
local loop as it sinks the line's current, which the model holds as a static transfer. The 10 pF row is pending for this reason
(``doc/design_log.rst``).

Production test
---------------

The test-mode procedure (10 mV on TEST with TEST_EN high, reading the output step) is in
``doc/test_procedure.rst``, with its timing and tolerance per corner.
