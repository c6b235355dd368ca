# 2.4 GHz Bluetooth receive LNA for SKY130

This is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz Bluetooth band, built on the
SKY130 open PDK and delivered as a hard macro. It is an inductively degenerated cascode of
nfet_01v8 devices with a grounded-gate NMOS ESD clamp on the RF pad. The input match is designed
on a parasitic network fitted to ngspice sweeps of the extracted clamp at every corner, rather
than on a fixed capacitor. A 1:10 wide-swing cascode mirror fed by a 300 uA reference biases the
input device, so the core draws 3.0 mA within 10% at every corner. An enable pin powers the
amplifier down with a defined wake-up. A gain pin selects a low-gain mode about 12 dB lower for
strong inputs, which steers three quarters of M1's signal current past the tank through a dump
cascode, so the input device, its bias and the input match are the same in both modes. The
gate, source and tank inductors are lumped models with a Q of 10, outside the macro.

```
 vdd ──┬── Csup ── vss
       └── Rdamp ── Cdamp ── vss     (damped supply decoupling)
 vdd ──────── Lt ─────┬──── Rd ──── vdd
                      ld ─── Cout ─── rfout ── Rbl ── vss
                      │
    vcas ── M2a   vcash ── M2b   vcasl ── M3 ── vdd    (each gate with its own MIM)
                      │
                      x
 rfin ── Lg ── lg ── Cblk ── g ── M1
  │                         │     │
 lna_clamp, pad cap        Rb    ls ── Ls ── vss
                            │
                          iref ── lna_core: MB with a replica cascode on its drain,
                            │       cascode dividers, switches, enable and gain decode
                          Cbias
```

The macro is drawn whole in Magic from the kit's device generators (layout/lna.tcl): the two
leaf cells lna_clamp and lna_core, every MIM capacitor and resistor, and the wiring, 131.04 um
by 480.365 um with its ten pins on metal4 at the edge. Every figure below is simulated on the
flat extraction of that macro (capacitance only). The macro carries its own supply decoupling,
whose resonance with the bond wire is damped by a resistor in series with three times Csup.

## Ports

| port | direction | function |
|---|---|---|
| rfin | in | RF pad, clamp drain, outer end of Lg |
| lg | in | inner end of Lg |
| ls | inout | source of M1, to vss through Ls |
| ld | inout | tank node, to vdd through Lt |
| rfout | out | RF output, 50 ohm |
| en | in | 1.8 V CMOS enable, high amplifies |
| gain | in | 1.8 V CMOS gain select, high for high gain, low for the low-gain mode, ignored while en is low |
| iref | in | 300 uA reference current |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

Every figure below comes from `signoff run` on the configuration named, run by `make test`, on the
flat extraction of the whole macro (capacitance only). Each value is the worst over the corners
on which its row is judged (tt, ss_hot, ss_cold and ff_hot, defined in signoff/lna.limits.toml).

| figure | limit | value | corner |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 13.35 dB | ff_hot |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -22.92 dB | ff_hot |
| noise figure at 2.44 GHz | at most 5 dB | 2.93 dB | ss_hot |
| supply power, reference included | at most 12 mW (budget 6 mW) | 5.99 mW | tt |
| power-down supply current | at most 2 uA | 0.0032 uA | ff_hot |
| wake-up to within 1 dB | at most 500 ns | 186 ns | ss_hot |
| transient gain, -40 dBm tone | at least 10 dB | 13.35 dB | ff_hot |
| least mu, 10 MHz to 20 GHz | at least 1 | 1.019 | ss_hot |
| S21 over 30 mismatch samples | at least 10 dB | 14.24 dB | tt |
| IIP3 (stretch) | at least -12 dBm | -0.02 dBm | tt |
| model against extracted S21 | at most 1 dB | 0.053 dB | ff_hot |

These rows come from signoff/lna.toml, in high gain. The gain modes have a configuration of their
own, signoff/lna_modes.toml, on the same corners and the same flat extraction. Its rows are the
project's own, since the locked limits hold none for the low-gain mode.

| figure | limit | value | corner |
|---|---|---|---|
| gain step, S21 in high gain less S21 in low gain at 2.44 GHz | 10 to 14 dB | 12.55 to 12.72 dB | ss_hot, ff_hot |
| gain step over 30 mismatch samples | 10 to 14 dB | 12.32 to 12.99 dB | tt |
| worst S11 in low gain, 2.40 to 2.48 GHz | at most -8 dB | -17.35 dB | ff_hot |
| least mu in low gain, 10 MHz to 20 GHz | at least 1 | 1.019 | ss_hot |
| low-gain compression of a -10 dBm tone | at most 1 dB | 1.19 dB, missed | ss_cold |
| gain pin edge to within 1 dB of the new gain, slower direction | at most 500 ns | 122 ns | ss_hot |
| model against extracted S21 in low gain | at most 1 dB | 0.021 dB | ff_hot |
| noise figure in low gain (stretch) | at most 7 dB | 8.32 dB, missed | ss_hot |
| wake-up to within 1 dB in low gain (stretch) | at most 500 ns | 184 ns | ss_hot |

The drawn cells have configurations and rows of their own.

| configuration | figure | limit | value | corner |
|---|---|---|---|---|
| signoff/lna_macro.toml | gain from the board supply to vdd, 10 MHz to 6 GHz | at most 6 dB | 4.59 dB | ss_hot |
| signoff/lna_macro.toml | least reference that keeps S21, S11 and NF (a row of the project's own) | at most 200 uA | 125 uA | tt |
| signoff/lna_core.toml | core current for the 300 uA reference | 2.7 to 3.3 mA | 2.89 to 3.22 mA | ss_cold, ff_hot |
| signoff/lna_core.toml | iref pin below vdd | at least 0.25 V | 0.78 V | ss_cold |
| signoff/lna_clamp.toml | clamp capacitance at 0 V, wiring included | at most 300 fF | 214.5 fF | ss_hot |
| signoff/lna_clamp.toml | residual of the clamp fit | at most 1% | 0.0010% | ss_hot |

The clamp bench of the same run reports 56.5 fF of extracted wiring on the pad. Replacing the
fitted clamp network by a fixed capacitor of its own 0 V value moves the S11 minimum by 0.06 MHz or
less at every corner, the tt value used at every corner by up to 6.0 MHz, and the drain junction
alone by 37 to 41 MHz. doc/datasheet.rst describes the macro for an integrator, with the pin
positions, the supply decoupling, the ESD loop, the clamp network, the linearity records and the
model's curves.

The macro's views are the layout scripts, the LEF abstracts in lef/ (lef/lna.lef for the macro,
written by Magic from the layout scripts and checked against a fresh build), the SPICE netlists
in spice/, the Verilog-A model in model/lna.va, compiled by OpenVAF into build/model/lna.osdi, and
Touchstone files of the extracted macro's two-port at each corner in each gain mode (`make views`).

A low-power mode with 150 uA of reference, which the chip's bias block selects, keeps S21, S11 and
NF within the specification's limits at every corner at 2.7 to 3.7 mW (low_power bench of
signoff/lna_macro.toml at the four corners). The datasheet gives its figures.

## Building and testing

```
make          # draws the macro, then sp, noise and tran at tt on its extraction, as a table
make test     # builds everything from source, runs pytest, then signoff run on every configuration
```

Both commands are what CI runs (`.ci/run`). They need ngspice, Magic and `signoff`, the project's
sign-off tool, on PATH, and the kit sky130A under `$PDK_ROOT`. The Makefile makes its own Python
environment in .venv from requirements.txt. A few more targets serve the design work.

| target | what it does |
|---|---|
| `make match` | regenerates spice/match.spice on the extracted macro, centred over the four corners |
| `make headroom` | bias voltages and saturation margins of M1, the cascodes, MB and the replica cascode in both gain modes, on the schematic at the four corners |
| `make pd-budget` | power-down current device by device, on the schematic at ff_hot |
| `make crossings` | sp, tran, pd, the core's bias, the supply ripple and the gain modes at seven corners beyond the sign-off's, outside CI |
| `make linearity` | IIP3, 1 dB compression, blockers at 2.0 and 5.5 GHz and the recovery from a 0 dBm tone at the four corners, and the compression curve in low gain, outside CI |
| `make views` | Touchstone files of the extracted macro's two-port in build/views, one a corner and a gain mode, with scikit-rf |
| `make plots` | the datasheet's curves in doc/images, from the runs that `make test` leaves in build/ |
| `make pictures` | the pictures of the macro and its leaves in doc/images, with KLayout |

## Sign-off

`signoff` judges every row of the specification at every corner. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. signoff/lna_macro.toml, signoff/lna_clamp.toml and
signoff/lna_core.toml, which judge DRC, LVS, extraction, the LEF abstracts and each cell's own
rows, end in `SIGNOFF PASS`. The verdict of signoff/lna.toml is `SIGNOFF OPEN`, because
signoff/pending lists two planted faults that their rows do not catch, each with its reason. The
power-down row does not see the iref diverter driven by en, which the typical-corner gain row
catches, and the model row follows the circuit through Lg and Ls exchanged, which the S11 row
catches. The verdict of signoff/lna_modes.toml is `SIGNOFF OPEN` as well, because signoff/pending
lists its low-gain compression row, 1.19 dB at ss_cold against 1 dB. M1 itself compresses there,
and the input device, its bias and the match stay the same in both modes.

## Layout of the repository

| folder | contents |
|---|---|
| spice | the circuits, one block a file, and the generated match values |
| layout | the Magic scripts that draw the macro lna and its leaves lna_clamp and lna_core |
| lef | the LEF abstracts of the macro and its leaves, written by the layout scripts |
| model | the Verilog-A model |
| benches | the testbenches, one deck each, and their shared fixture |
| lna | measurement, clamp fit, match, model bench and plot code |
| tests | pytest tests, their inputs in tests/cases, and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configurations of the corners beyond the sign-off's |
| doc | datasheet, design review and design notes, and the plots' scripts and images |
