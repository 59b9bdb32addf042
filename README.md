# csa: charge-sensitive preamplifier macro

`csa` is one channel of a germanium-detector readout chip in SKY130. A positive charge at IN
gives a negative step at OUT of about 0.94 mV/fC at tt, which the macro drives into a 100 ohm
terminated line over a 0.8 V linear swing. It runs from 3.15 to 3.45 V over -40 to 85 C on
g5v0d10v5 devices and cap_mim_m3_1 capacitors, and draws 9.85 mW at tt. Every figure on this
page comes from `signoff run signoff/csa.toml` on the schematic with estimated wire loads.

The output stage is a self-regulated current source follower. An NMOS follower sets the output
impedance, and an NMOS shunt in a local loop sinks the load current (up to 8 mA) so that the
follower's own current, and with it its VGS, stays constant. Over a full-scale step the
follower's current moves by less than 2 %.

```
             VFB ──┐
          ┌── Mf ──┴──┐                csa_core
          ├─── Cf ────┤
 IN ──────┼─► folded cascode ──GAIN──► csa_out ──┬──► OUT
          │         ▲                     ▲      │
        Ctest       └────── csa_bias ─────┘      └─ line: 100 ohm, 10 pF
          │                   ▲
 TPLATE ──┘                 IBIAS (100 uA)
   │
 csa_test ◄── TEST, TEST_EN
```

| block | cell | contents |
|---|---|---|
| amplifier, feedback, test capacitor | `circuit/csa_core.spice` | 450/3 PMOS input, degenerated NMOS fold sink, cascodes, PMOS load, Cf and Ctest as four MIM units each, Mf in nine segments, RC filters on every bias gate |
| output stage | `circuit/csa_out.spice` | follower MF, shunt MS, current source I1, MC and IB around node A, compensation on A |
| bias | `circuit/csa_bias.spice` | mirrors and replicas fed by IBIAS |
| test switch | `circuit/csa_test.spice` | TEST_EN inverter, transmission gate to TPLATE, plate ground switch |
| top level | `circuit/csa.spice`, `circuit/csa_wires.spice` | the four cells and the estimated wire loads on IN, GAIN, the fold node, A and OUT |

## Ports

| pin | kind | level | function |
|---|---|---|---|
| VDD | supply | 3.15 to 3.45 V | |
| VSS | ground | 0 V | also the substrate |
| IN | analog input | quiescent 1.39 to 1.78 V over the corners | detector electrode, DC coupled |
| OUT | analog output | quiescent level equal to IN, swings 0.8 V down | drives the 100 ohm line |
| TEST | analog input | 0 V idle, 10 mV steps | test pulses |
| TEST_EN | digital input | 0 or VDD | high connects TEST to Ctest, low grounds the plate |
| VFB | analog input | 2.1 V below the quiescent OUT (-0.71 to -0.32 V) | gate of Mf, sets the decay |
| IBIAS | analog input | 100 uA into the pin | bias reference |

VFB sits below VSS at every corner because Mf is kept in triode over the whole swing. The pin
drives only gates, but the pad that carries it must tolerate about -0.7 V.

## Results

Figures from `signoff run signoff/csa.toml`, schematic with estimated wire loads, at the five
corners of `signoff/csa.limits.toml` (tt 3.3 V 27 C; ss_hot 3.15 V 85 C, res and cap high;
ff_cold 3.45 V -40 C, low; ss_cold 3.15 V -40 C, high; fs_hot 3.15 V 85 C). A figure in bold
misses its limit; those rows are listed in `signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | ss_cold | fs_hot |
|---|---|---|---|---|---|---|
| full-scale error (%) | at most 1 | 0.74 | 0.97 | 0.84 | 0.13 | **1.86** |
| charge gain (mV/fC) | 0.85 to 1.05 | 0.938 | **0.838** | **1.067** | **0.835** | 0.920 |
| phase margin, worst of 10, 20, 33 pF (deg) | at least 55 | 58.9 | **54.5** | 62.8 | 58.5 | 58.6 |
| rise time, slower of 100 fC and full scale (ns) | at most 40 | 19.8 | 19.3 | 20.0 | 14.5 | 21.5 |
| ENC, CR-RC 1 us (e- rms) | at most 1000 | 923 | **1028** | 806 | 735 | **1052** |
| test-mode gain error, worst of 20 mismatch samples (%) | at most 2 | 0.053 | 0.063 | 0.054 | 0.059 | 0.052 |
| quiescent power (mW) | at most 20 | 9.85 | | | | |
| output-stage loop margin, worst of 0, 10, 20 pF and both points (deg) | at least 45 | 72.3 | 79.2 | 66.7 | 68.0 | 75.6 |
| start-up, within 10 mV after a 10 us ramp (us) | at most 2000 | 1251 | 1512 | 962 | 1515 | 1365 |
| rise time, stretch (ns) | at most 20 | 19.8 | 19.3 | **20.0** | 14.5 | **21.5** |
| PSRR at 100 kHz, stretch (dB) | at least 40 | **-31.2** | **-30.2** | **-32.2** | **-30.2** | **-31.0** |
| follower current change, 0 to 8 mA load (%) | at most 5 | 1.64 | 1.57 | 1.84 | 1.44 | 1.83 |
| decay after 100 fC (us) | 5 to 20 | 10.4 | 15.3 | 6.4 | 10.6 | 11.6 |
| decay after a full-scale step (us) | 5 to 20 | 12.9 | 19.0 | 8.1 | 13.8 | 13.7 |

The last three rows are the project's own. The INL and model-agreement rows wait for the
Verilog-A model. The charge-gain window is narrower than the MIM capacitor's corner spread, so
no untrimmed gain meets it at both capacitor corners; the gain is centred near 0.94 mV/fC. The
PSRR stretch row is expected to miss: supply ripple above the decay corner reaches OUT through
the input device with a gain of about Ctot/Cf.

![Pulse testbench at tt](doc/pulse_tt.png)

The plot comes from `make` (pulse testbench at tt, schematic): OUT for 100 fC (scaled by 8)
and for the full-scale charge.

## Use

| command | what it does |
|---|---|
| `make` | runs the pulse testbench at tt, prints its figures and draws `doc/pulse_tt.png` |
| `make test` | what CI runs: the tests of the ENC integral, then `signoff run signoff/csa.toml` |

The project needs `signoff`, the sign-off tool installed on the design machines. Only a last
line of SIGNOFF PASS is signed off. While rows are open the run ends in SIGNOFF OPEN, and the
open items are in `signoff/pending`. It also needs ngspice 45 with the SKY130 kit under
`$PDK_ROOT`, tclsh 8.6, GNU make, and gnuplot for the plot.

The testbenches are plain ngspice decks in `bench/`, one per figure group: `pulse`, `loop`,
`output_loop`, `noise` (with `tools/enc.tcl`), `test_mode`, `power`, `startup` and `psrr`.
They share `bench/fixture.inc`: the 33 pF detector, the charge through a 1 pF bench capacitor
driven by a 1 ns edge through 50 ohm, and the line load to a rail held at the quiescent OUT
that each deck finds in its own operating point. The two loop testbenches repeat the top
netlist with a probe between two cells. While designing, `signoff sim signoff/csa.toml BENCH
--corner tt` runs one testbench at one corner.

The design notes are `doc/design_review.rst` (the review findings and what covers them) and
`doc/design_log.rst` (the failures met on the way).
