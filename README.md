# 2.4 GHz Bluetooth receive LNA for SKY130

This is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz Bluetooth band, built on the
SKY130 open PDK and delivered as a hard macro. It is an inductively degenerated cascode of
nfet_01v8 devices with a grounded-gate NMOS ESD clamp on the RF pad. The input match is designed
on a parasitic network fitted to ngspice sweeps of that clamp at every corner, rather than on a
fixed capacitor. A 1:10 mirror fed by a 300 uA reference biases the input device, and an enable
pin powers the amplifier down with a defined wake-up. The gate, source and tank inductors are
lumped models with a Q of 10, outside the macro.

```
 vdd ──┬──────── Lt ─────┬──── Rd ──── vdd
       │                 ld ─── Cout ─── rfout ── Rbl ── vss
      Csup               │
       │         vcas ── M2      (Ccas on vcas, PMOS to vdd)
 rfin ── Lg ── lg ── Cblk ── g ── M1
  │                         │     │
 lna_clamp, pad cap        Rb    ls ── Ls ── vss
                            │
                          bias ── lna_core: MB, switches, enable
                            │
                          iref ── 300 uA reference
```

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

Every figure below comes from `signoff run signoff/lna.toml`, run by `make test` on the
schematic netlists with estimated wire loads. The cells are not drawn yet, so no figure is from
an extracted layout. Each value is the worst over the corners on which its row is judged (tt,
ss_hot, ss_cold and ff_hot, defined in signoff/lna.limits.toml).

| figure | limit | value | corner |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 14.67 dB | ff_hot |
| worst S11, 2.40 to 2.48 GHz | at most -8 dB | -21.99 dB | ff_hot |
| noise figure at 2.44 GHz | at most 5 dB | 2.72 dB | ss_hot |
| supply power, reference included | at most 12 mW (budget 6 mW) | 5.87 mW | tt |
| power-down supply current | at most 2 uA | 0.0020 uA | ff_hot |
| wake-up to within 1 dB | at most 500 ns | 181 ns | ss_hot |
| transient gain, -40 dBm tone | at least 10 dB | 14.69 dB | ff_hot |
| least mu, 10 MHz to 20 GHz | at least 1 | 1.036 | ss_hot |
| S21 over 30 mismatch samples | at least 10 dB | 15.01 dB | tt |
| IIP3 (stretch) | at least -12 dBm | -0.10 dBm | tt |
| model against extracted S21 | at most 1 dB | not built | |

The clamp bench of the same run reports a fitted clamp capacitance of 160 to 183 fF at 0 V
against a budget of 300 fF. Replacing the fitted clamp network by a fixed capacitor of its 0 V
value moves the S11 minimum by 0.05 MHz or less at every corner.

## Building and testing

```
make          # sp, noise and tran at tt on the schematic, as a table
make test     # builds everything from source, runs pytest, then signoff run on every configuration
make match    # regenerates spice/match.spice from the clamp fit and the core's input admittance
```

`make test` is the test command that CI runs (`.ci/run`). It needs ngspice and `signoff`, the
project's sign-off tool, on PATH, and the Python packages pinned in requirements.txt. The
kit is sky130A under `$PDK_ROOT`.

## Sign-off

`signoff` judges every row of the specification at every corner. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. The present verdict is `SIGNOFF OPEN`, because the items
in signoff/pending are not met or not built yet: the Verilog-A model and its row, the layouts of
lna_clamp and lna_core with their configurations and their planted fault, and one planted fault
that the power-down row does not catch. signoff/pending gives the reason for each.

## Layout of the repository

| folder | contents |
|---|---|
| spice | the circuits, one block a file, and the generated match values |
| benches | the testbenches, one deck each, and their shared fixture |
| lna | measurement, clamp fit and match code |
| tests | pytest tests, their inputs in tests/cases, and the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
