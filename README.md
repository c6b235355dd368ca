# 2.4 GHz Bluetooth receive LNA for SKY130

This is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz Bluetooth band, built on the
SKY130 open PDK and delivered as a hard macro. It is an inductively degenerated cascode of
nfet_01v8 devices with a grounded-gate NMOS ESD clamp on the RF pad. The input match is designed
on a parasitic network fitted to ngspice sweeps of the extracted clamp at every corner, rather
than on a fixed capacitor. A 1:10 wide-swing cascode mirror fed by a 300 uA reference biases the
input device, so the core draws 3.0 mA within 10% at every corner. An enable pin powers the
amplifier down with a defined wake-up. The gate, source and tank inductors are lumped models with
a Q of 10, outside the macro.

```
 vdd ──┬──────── Lt ─────┬──── Rd ──── vdd
       │                 ld ─── Cout ─── rfout ── Rbl ── vss
      Csup               │
       │         vcas ── M2      (Ccas on vcas)
 rfin ── Lg ── lg ── Cblk ── g ── M1
  │                         │     │
 lna_clamp, pad cap        Rb    ls ── Ls ── vss
                            │
                          iref ── lna_core: MB with a replica of M2 on its drain,
                            │       cascode dividers, switches, enable inverter
                          Cbias
```

The two leaf cells, lna_clamp and lna_core, are drawn in Magic from the kit's device generators
(layout/), and every figure below is simulated on their extracted netlists. The passives and the
wiring between the leaves stay in spice/lna.spice with estimated loads.

## Ports

| port | direction | function |
|---|---|---|
| rfin | in | RF pad, clamp drain, outer end of Lg |
| lg | in | inner end of Lg |
| ls | inout | source of M1, to vss through Ls |
| ld | inout | tank node, to vdd through Lt |
| rfout | out | RF output, 50 ohm |
| en | in | 1.8 V CMOS enable, high amplifies |
| iref | in | 300 uA reference current |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Every figure below comes from `signoff run` on the configuration named, run by `make test`, with
both cells drawn and extracted (capacitance only). Each value is the worst over the corners on
which its row is judged (tt, ss_hot, ss_cold and ff_hot, defined in signoff/lna.limits.toml).

| figure | limit | value | corner |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 12.19 dB | ff_hot |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -18.47 dB | ff_hot |
| noise figure at 2.44 GHz | at most 5 dB | 2.94 dB | ss_hot |
| supply power, reference included | at most 12 mW (budget 6 mW) | 5.91 mW | tt |
| power-down supply current | at most 2 uA | 0.0026 uA | ff_hot |
| wake-up to within 1 dB | at most 500 ns | 174 ns | ss_hot |
| transient gain, -40 dBm tone | at least 10 dB | 12.21 dB | ff_hot |
| least mu, 10 MHz to 20 GHz | at least 1 | 1.020 | ss_hot |
| S21 over 30 mismatch samples | at least 10 dB | 13.54 dB | tt |
| IIP3 (stretch) | at least -12 dBm | 0.19 dBm | tt |
| model against extracted S21 | at most 1 dB | 0.014 dB | ff_hot |

These rows come from signoff/lna.toml. The drawn cells have rows of their own.

| configuration | figure | limit | value | corner |
|---|---|---|---|---|
| signoff/lna_core.toml | core current for the 300 uA reference | 2.7 to 3.3 mA | 2.90 to 3.22 mA | ss_cold, ff_hot |
| signoff/lna_core.toml | iref pin below vdd | at least 0.25 V | 0.78 V | ss_cold |
| signoff/lna_clamp.toml | clamp capacitance at 0 V, wiring included | at most 300 fF | 200.8 fF | ss_hot |
| signoff/lna_clamp.toml | residual of the clamp fit | at most 1% | 0.0011% | ss_hot |

The clamp bench of the same run reports 42.9 fF of extracted wiring on the pad. Replacing the
fitted clamp network by a fixed capacitor of its own 0 V value moves the S11 minimum by 0.06 MHz or
less at every corner, the tt value used at every corner by up to 6.3 MHz, and the drain junction
alone by 34 to 38 MHz. doc/datasheet.rst describes the macro for an integrator, with the clamp
network, the pin positions, the linearity records and the model's curves.

The macro's views are the layout scripts, the LEF abstracts in lef/ (written by Magic from the
layout scripts and checked against a fresh build), the SPICE netlists in spice/ and the
Verilog-A model in model/lna.va, compiled by OpenVAF into build/model/lna.osdi.

## Building and testing

```
make          # draws the cells, then sp, noise and tran at tt on the extracted cells, as a table
make test     # builds everything from source, runs pytest, then signoff run on every configuration
```

Both commands are what CI runs (`.ci/run`). They need ngspice, Magic and `signoff`, the project's
sign-off tool, on PATH, and the kit sky130A under `$PDK_ROOT`. The Makefile makes its own Python
environment in .venv from requirements.txt. A few more targets serve the design work.

| target | what it does |
|---|---|
| `make match` | regenerates spice/match.spice from the clamp fit and the core's input admittance, both extracted |
| `make headroom` | bias voltages and saturation margins of M1, M2, MB and the replica cascode, on the schematic at the four corners |
| `make pd-budget` | power-down current device by device, on the schematic at ff_hot |
| `make crossings` | sp, tran, pd and the core's bias at seven corners beyond the sign-off's, outside CI |
| `make linearity` | IIP3, 1 dB compression and a 2 GHz blocker at the four corners, outside CI |
| `make plots` | the datasheet's curves in doc/images, from the runs that `make test` leaves in build/ |
| `make pictures` | the pictures of the drawn cells in doc/images, with KLayout |

## Sign-off

`signoff` judges every row of the specification at every corner. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. signoff/lna_clamp.toml and signoff/lna_core.toml, which
judge DRC, LVS, extraction and each cell's own rows, end in `SIGNOFF PASS`. The verdict of
signoff/lna.toml is `SIGNOFF OPEN`, because signoff/pending lists one planted fault that the
power-down row does not catch, with its reason. The same slip is caught by the typical-corner
gain row.

## Layout of the repository

| folder | contents |
|---|---|
| spice | the circuits, one block a file, and the generated match values |
| layout | the Magic scripts that draw lna_clamp and lna_core |
| lef | the cells' LEF abstracts, written by the layout scripts |
| model | the Verilog-A model |
| benches | the testbenches, one deck each, and their shared fixture |
| lna | measurement, clamp fit, match, model bench and plot code |
| tests | pytest tests, their inputs in tests/cases, and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configurations of the corners beyond the sign-off's |
| doc | datasheet, design review and design notes, and the plots' scripts and images |
