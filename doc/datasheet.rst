2.4 GHz Bluetooth receive LNA for SKY130
========================================

The macro is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz band. It is an
inductively degenerated cascode of nfet_01v8 devices, the input device M1 under a cascode split
into M2a and M2b, with a grounded-gate NMOS ESD clamp of 200 um on the RF pad. A 1:10 wide-swing
cascode mirror, fed by a 300 uA reference, biases M1 through Rb and the DC-blocking capacitor
Cblk, and holds the core current within 8% of 3.0 mA over process, supply and temperature. The
output is an LC tank to the supply, damped by Rd and matched to 50 ohm by a series MIM capacitor.
An enable pin powers the amplifier down. A gain pin selects a low-gain mode about 12.6 dB lower,
in which a dump cascode M3 steers three quarters of M1's signal current into vdd, past the tank.

The macro is delivered whole as the drawn cell lna (layout/lna.tcl), 131.04 um by 480.365 um
(62,947 um2). It places the two leaf cells, lna_clamp and lna_core, and draws every MIM
capacitor and resistor of spice/lna.spice from the kit's generators, with the supply decoupling
and its damping branch in the upper three quarters. The gate, source and tank inductors are
outside the macro.

Every figure in this document comes from the flat extraction of the whole macro (capacitance
only) unless it says otherwise, and each table names the run that made it. The curves are drawn
by ``make plots`` (python3 -m lna.plots) from those runs, and the layout pictures by
``make pictures``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - rfin
     - in
     - RF pad, clamp drain and outer end of Lg
   * - lg
     - in
     - inner end of Lg, input of Cblk
   * - ls
     - inout
     - source of M1, to vss through Ls
   * - ld
     - inout
     - tank node and drain of M2a and M2b, to vdd through Lt
   * - rfout
     - out
     - RF output, 50 ohm
   * - en
     - in
     - 1.8 V CMOS enable, high amplifies and low powers down
   * - gain
     - in
     - 1.8 V CMOS gain select, high for high gain and low for the low-gain mode, ignored while en
       is low
   * - iref
     - in
     - 300 uA reference current, sunk by the mirror at one Vgs above vss
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -

Pin positions
-------------

The macro's abstract is lef/lna.lef, written by layout/lna.tcl and checked against the layout
and a fresh build by ``signoff run signoff/lna_macro.toml``. Every pin is on metal4. Positions
are in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - rectangle (x0 y0 x1 y1)
   * - rfin
     - left
     - 0.000 82.585 4.500 88.985
   * - vss
     - left, beside rfin
     - 0.000 89.385 4.900 95.785
   * - vdd
     - left
     - 0.000 124.365 110.200 128.365
   * - lg
     - left
     - 0.000 30.500 18.340 34.500
   * - en
     - bottom
     - 56.990 0.000 57.490 31.940
   * - gain
     - bottom, beside en
     - 60.550 0.000 61.050 31.940
   * - iref
     - bottom
     - 75.450 0.000 75.950 1.240
   * - ls
     - bottom
     - 78.500 0.000 96.160 3.500
   * - rfout
     - right
     - 124.200 11.500 131.040 13.500
   * - ld
     - right
     - 128.450 28.700 131.040 31.100

The RF path runs along the bottom of the macro. The clamp sits at the left edge between rfin and
the lg pin, Cblk joins lg to the core's gate, and Cout, Rd and Rbl sit at the right edge with ld
and rfout. Rb lies along the bottom edge, and en, gain and iref rise from the bottom edge into
the core. Each cascode gate has a MIM of its own. Cbias and the cascode gates' units sit above
the core, Ccas (one unit of 22.67 by 27.6 um) on vcas and Ccash (three such units) on vcash, and
Ccasl (one 30 um unit) on vcasl sits above Cblk. The supply band (vdd on metal4 over vss on
metal3) lies above them, and Csup with the damping branch fills the rest. ls must reach Ls on
wide metal, because every nanohenry at M1's source moves the input match.

The core, lna_core, is 52.175 by 62.065 um (lef/lna_core.lef). M1 takes the bottom row with MB
between its halves, M3 the row above it in the same columns, and M2a and M2b the cascode row
above that with MBC, so that M1's drain runs straight up each shared stripe through M3 into the
cascode. M2a's 20 fingers lie in groups among M2b's 60, so that both see the same gradients.
Above the rows lie the power-down switches, the enable inverter and the four dividers with their
replica diodes, and at the top the gain decode with its delay capacitor and the low-gain tie.

.. image:: images/lna.png
   :width: 30%

.. image:: images/lna_clamp.png
   :width: 30%

.. image:: images/lna_core.png
   :width: 35%

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - reference
     - 300 uA into iref, from a source that stays 0.25 V or more below vdd
   * - enable and gain
     - 0 V to vdd, 1 ns edges through 1 kohm each in the testbenches
   * - source and load
     - 50 ohm
   * - pad capacitance
     - 100 fF at rfin and at rfout
   * - supply lead
     - 1 nH and 0.2 ohm from the board supply to vdd in the testbenches
   * - Lg, Ls, Lt
     - 8.117 nH, 0.818 nH and 6.287 nH, each with a Q of 10 at 2.44 GHz (spice/match.spice)

The corners of the sign-off are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, high res and cap),
ss_cold (1.62 V, -40 C, high res and cap) and ff_hot (1.98 V, 85 C, low res and cap).

Performance
-----------

From ``signoff run`` of signoff/lna.toml, signoff/lna_macro.toml, signoff/lna_core.toml and
signoff/lna_clamp.toml (``make test``). Each value is the worst over the corners on which its row
is judged. The rows of signoff/lna.toml read the flat extraction of the whole macro in high gain,
the core and clamp rows their own cells extracted, and the model row compares the Verilog-A model
with the extracted macro.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - corner
     - run
   * - S21 at 2.44 GHz
     - at least 10 dB
     - 13.35 dB
     - ff_hot
     - extracted macro
   * - worst S11, 2.40 to 2.48 GHz
     - at most -8 dB
     - -22.92 dB
     - ff_hot
     - extracted macro
   * - noise figure at 2.44 GHz
     - at most 5 dB
     - 2.93 dB
     - ss_hot
     - extracted macro
   * - supply power, reference included
     - at most 12 mW, budget 6 mW
     - 5.99 mW
     - tt
     - extracted macro
   * - power-down supply current, reference excluded
     - at most 2 uA
     - 0.0032 uA
     - ff_hot
     - extracted macro
   * - wake-up to within 1 dB of the settled output
     - at most 500 ns
     - 186 ns
     - ss_hot
     - extracted macro
   * - transient gain, -40 dBm tone
     - at least 10 dB
     - 13.35 dB
     - ff_hot
     - extracted macro
   * - least mu, 10 MHz to 20 GHz
     - at least 1
     - 1.019
     - ss_hot
     - extracted macro
   * - S21 over 30 mismatch samples
     - at least 10 dB
     - 14.24 dB
     - tt
     - extracted macro
   * - IIP3 (stretch)
     - at least -12 dBm
     - -0.02 dBm
     - tt
     - extracted macro
   * - model against circuit, S21 at 2.44 GHz
     - at most 1 dB
     - 0.053 dB
     - ff_hot
     - model and extracted macro
   * - gain from the board supply to vdd, 10 MHz to 6 GHz
     - at most 6 dB
     - 4.59 dB
     - ss_hot
     - extracted macro
   * - core current for the 300 uA reference
     - 2.7 to 3.3 mA
     - 2.89 to 3.22 mA
     - ss_cold, ff_hot
     - extracted core
   * - iref below vdd
     - at least 0.25 V
     - 0.78 V
     - ss_cold
     - extracted core
   * - clamp capacitance at 0 V, wiring included
     - at most 300 fF
     - 214.5 fF
     - ss_hot
     - extracted clamp

The gain modes have rows of the project's own in signoff/lna_modes.toml, outside the locked
limits of the specification. From ``signoff run signoff/lna_modes.toml`` (``make test``), on the
flat extraction of the whole macro. The last two rows are targets, printed beside the rows and
gating nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - corner
     - run
   * - gain step, S21 in high gain less S21 in low gain at 2.44 GHz
     - 10 to 14 dB
     - 12.72 dB
     - ff_hot
     - extracted macro
   * - gain step over 30 mismatch samples
     - 10 to 14 dB
     - 12.32 to 12.99 dB
     - tt
     - extracted macro
   * - worst S11 in low gain, 2.40 to 2.48 GHz
     - at most -8 dB
     - -17.35 dB
     - ff_hot
     - extracted macro
   * - least mu in low gain, 10 MHz to 20 GHz
     - at least 1
     - 1.019
     - ss_hot
     - extracted macro
   * - gain compression of a -10 dBm tone in low gain
     - at most 1 dB
     - 1.19 dB, missed
     - ss_cold
     - extracted macro
   * - gain pin edge to within 1 dB of the new mode's gain, the slower direction
     - at most 500 ns
     - 122 ns
     - ss_hot
     - extracted macro
   * - model against circuit, S21 at 2.44 GHz in low gain
     - at most 1 dB
     - 0.021 dB
     - ff_hot
     - model and extracted macro
   * - noise figure at 2.44 GHz in low gain (target)
     - at most 7 dB
     - 8.32 dB, missed
     - ss_hot
     - extracted macro
   * - wake-up in low gain to within 1 dB of the settled output (target)
     - at most 500 ns
     - 184 ns
     - ss_hot
     - extracted macro

The low-gain compression row misses its 1 dB limit at ss_cold, with 1.19 dB, and is listed open
in signoff/pending. M1 itself compresses there, and the same input costs high gain 1.41 dB at
that corner (Linearity, below). The low-gain noise figure misses its 7 dB target at ss_hot and
ff_hot, with 8.32 and 8.03 dB, and at tt by a little, with 7.11 dB (Gain modes, below).

.. list-table:: Figures at each corner, extracted macro in high gain
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21 at 2.44 GHz
     - 14.52 dB
     - 14.02 dB
     - 15.23 dB
     - 13.35 dB
   * - worst S11 in the band
     - -25.69 dB
     - -27.81 dB
     - -23.66 dB
     - -22.92 dB
   * - S22 at 2.44 GHz
     - -20.71 dB
     - -13.05 dB
     - -13.38 dB
     - -13.19 dB
   * - noise figure
     - 2.29 dB
     - 2.93 dB
     - 1.81 dB
     - 2.68 dB
   * - least mu
     - 1.024
     - 1.019
     - 1.021
     - 1.029
   * - transient gain
     - 14.51 dB
     - 14.00 dB
     - 15.21 dB
     - 13.35 dB
   * - supply power
     - 5.99 mW
     - 5.27 mW
     - 5.22 mW
     - 7.12 mW
   * - wake-up
     - 149 ns
     - 186 ns
     - 182 ns
     - 115 ns
   * - core current (extracted core)
     - 2.979 mA
     - 2.921 mA
     - 2.894 mA
     - 3.221 mA

M1's gate resistance is in neither the kit's model (rgatemod = 0) nor the capacitance-only
extraction, so the noise figures above leave it out. Its poly, 48 ohm per square over 80 fingers of
5 um contacted at both ends, is about 1.67 ohm. A schematic run made before the gain step, which
left M1 and its gate as they were, carried it as a resistor in series with M1's gate (``signoff
sim signoff/lna.toml noise --schematic``) and put its share of the noise figure at 0.096 dB at
tt, 0.101 dB at ss_hot, 0.083 dB at ss_cold and 0.105 dB at ff_hot.

At tt the figure of merit G / ((F - 1) P) is 6.8 per mW, from S21, the noise factor and the
supply power above.

Frequency response
------------------

The long records come from the Verilog-A model (model bench of ``signoff run
signoff/lna.toml``), whose S21 lies within 0.053 dB of the extracted macro's at 2.44 GHz. With
the damped supply decoupling the extracted macro's S21 has no second peak where the supply lead
once resonated with Csup. It rises steadily from -26 dB at 0.3 GHz and -4 dB at 1.1 GHz to the
band at tt (sp bench). The curves below are in high gain.

.. image:: images/s_parameters.png

.. image:: images/noise_figure.png

Gain modes
----------

The gain pin selects high gain when it is high and a low-gain mode about 12.6 dB lower when it is
low, for strong inputs. The cascode's 80 fingers are split into M2a (20 fingers, gate vcas), on
whenever en is high, and M2b (60 fingers, gate vcash), both with their drains on ld. A dump
cascode M3 of 60 identical fingers (gate vcasl) joins M1's drain to vdd. In high gain vcash sits
at the cascode level and vcasl at vss, so all of M1's signal current reaches ld. In low gain vcash
sits at vss and vcasl at the cascode level, so 20 of the 80 fingers that are on pass M1's signal
current to ld and M3's 60 dump the rest into vdd. The step is then 20 log10(80 / 20) = 12.0 dB,
set by a ratio of identical fingers. As built it is 12.55 to 12.72 dB over the corners (modes
bench, table below), because vdd's own impedance at 2.44 GHz carries the dumped current. The
core's admittance matrix alone gives ld a share of 0.257 to 0.259 of M1's signal current in low
gain (model bench).

M1 sees 80 fingers of cascode in either mode, so M1, its bias and the input match are the same in
both. On the schematic the core current differs between the modes by less than 0.01 mA and M1's
drain by less than 1 mV at every corner, and M3 carries 2.21 mA of the 2.95 mA at tt in low gain
(``make headroom``). The supply power is therefore the same in both modes.

Each cascode gate has a MIM of its own, so that no switch stands between the gate and its AC
ground. Ccas is 1.27 pF on vcas, Ccash 3.80 pF on vcash and Ccasl 1.82 pF on vcasl at tt, as the
model bench measures them. Each of vcas, vcash, vcasl and MBC's gate also has a divider and a
replica diode of its own. The
switched dividers of vcash and vcasl have PMOS heads of their own, half of vcas's resistance and
a foot switch under the diode, so that they open at both ends. The other two dividers carry
always-on dummies of those switches, so that the four levels match. In steady low gain two PMOS
tie vcasl to vcas (the low-gain tie), so that the dividers' mismatch does not set the step. Over
30 mismatch samples at tt the step lies between 12.32 and 12.99 dB with a sigma of 0.17 dB
(gain_step_mismatch row).

Decode
~~~~~~

The gain decode is static CMOS in lna_core, with long-channel PMOS as in the enable inverter.
high_off and low_off each turn off their divider's head and foot and pull their cascode gate to
vss. With en low both are high, and vcas and M1's gate are pulled to vss too, whatever the gain
pin says. With en high vcas is always driven, and the gain pin selects vcash's divider or
vcasl's.

.. list-table::
   :header-rows: 1

   * - en
     - gain
     - high_off
     - low_off
     - vcash
     - vcasl
     - low-gain tie
   * - low
     - either
     - 1
     - 1
     - pulled to vss
     - pulled to vss
     - open
   * - high
     - high, settled
     - 0
     - 1
     - driven
     - pulled to vss
     - open
   * - high
     - low, settled
     - 1
     - 0
     - pulled to vss
     - driven
     - closed
   * - high
     - within the delay after either edge
     - 0
     - 0
     - driven
     - driven
     - open

Mode change
~~~~~~~~~~~

On a change of the gain pin the incoming divider turns on at once, and the outgoing one is
released only when a delayed copy of the gain pin follows (make before break). The delay comes
from a slow inverter into an 8 by 4 um MOS capacitor, sized for about three of the switched
dividers' time constants at ss_hot. Were the outgoing gate pulled down first, M2a alone would
carry M1's whole current while the incoming gate charged, and M1 would leave saturation. While
both dividers are on, 140 fingers share M1's current and the tie stays open, so that a charged
gate never shares its charge with a discharged one. The tie closes once vcash is released in low
gain.

The output reaches the new mode's gain when the outgoing gate is released, so the delay sets the
settling times below. The switch bench of ``signoff run signoff/lna_modes.toml`` wakes the macro
with gain low at 100 ns, raises the gain pin at 800 ns and lowers it at 1500 ns, with a -40 dBm
tone at 2.44 GHz. The output comes within 1 dB of the new mode's gain 72 to 122 ns after a rising
edge and 46 to 113 ns after a falling one, and the step that it makes at each edge lies within
0.05 dB of the small-signal step. The iref pin stays at its settled level through the edges, at
most 0.84 V at ss_cold, so the reference keeps 0.78 V below vdd.

.. image:: images/gain_switching.png

.. list-table:: Gain modes at each corner, extracted macro
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21 at 2.44 GHz, high gain
     - 14.52 dB
     - 14.02 dB
     - 15.23 dB
     - 13.35 dB
   * - S21 at 2.44 GHz, low gain
     - 1.88 dB
     - 1.47 dB
     - 2.61 dB
     - 0.63 dB
   * - gain step
     - 12.64 dB
     - 12.55 dB
     - 12.62 dB
     - 12.72 dB
   * - worst S11 in the band, low gain
     - -19.75 dB
     - -20.92 dB
     - -19.45 dB
     - -17.35 dB
   * - S22 at 2.44 GHz, low gain
     - -23.05 dB
     - -14.85 dB
     - -16.00 dB
     - -11.72 dB
   * - least mu, low gain
     - 1.024
     - 1.019
     - 1.021
     - 1.028
   * - noise figure, high gain
     - 2.29 dB
     - 2.93 dB
     - 1.81 dB
     - 2.68 dB
   * - noise figure, low gain
     - 7.11 dB
     - 8.32 dB
     - 6.23 dB
     - 8.03 dB
   * - gain compression at -10 dBm, low gain
     - 0.58 dB
     - 0.99 dB
     - 1.19 dB
     - 0.69 dB
   * - settling to high gain, rising gain pin
     - 78 ns
     - 122 ns
     - 100 ns
     - 72 ns
   * - settling to low gain, falling gain pin
     - 66 ns
     - 107 ns
     - 113 ns
     - 46 ns
   * - wake-up in low gain
     - 147 ns
     - 184 ns
     - 179 ns
     - 111 ns

The S-parameters and the low-gain noise figure come from the modes bench, the compression from
the compression_low bench and the times from the switch bench, all of ``signoff run
signoff/lna_modes.toml``. The high-gain noise figure comes from the noise bench of ``signoff run
signoff/lna.toml``.

Noise in low gain
~~~~~~~~~~~~~~~~~

The low-gain noise figure is 6.23 to 8.32 dB, against 1.81 to 2.93 dB in high gain. In low gain
M2a's own channel noise leaves its source into M1's drain and returns mostly through M3, so three
quarters of it reach ld while only a quarter of the signal does. The output side, Lt, Rd and
Rdamp, is also referred to the input through 12.6 dB less gain. The noise figure misses its 7 dB
target at ss_hot, ff_hot and, by 0.11 dB, at tt.

Selecting the mode
~~~~~~~~~~~~~~~~~~

The chip should select low gain for inputs above about -15 dBm. There high gain's compression
reaches a few tenths of a dB at its worst corner, 0.43 dB at ss_cold, and it rises to 1.41 dB at
-10 dBm (compression records of ``make linearity``, Linearity below). Low gain's worst noise
figure, 8.32 dB at ss_hot, puts the input-referred noise of a 1 MHz channel at -105.7 dBm, so a
-15 dBm signal still has about 91 dB of signal-to-noise ratio in low gain.

Up to -10 dBm M1 itself sets the compression, so the two modes compress alike there. At -10 dBm
low gain loses 0.58 to 1.19 dB against high gain's 0.66 to 1.41 dB, and at -5 dBm 1.34 to
2.84 dB against 2.82 to 4.51 dB. Selecting low gain at -15 dBm leaves 5 dB before the largest
wanted signal of -10 dBm, and hands the following stage a signal 12.6 dB smaller. The following
stage's noise is then referred to the input through 12.6 dB less gain, which the chip's own noise
budget must allow for.

Supply decoupling
-----------------

The macro carries its own decoupling, because the bond wire's inductance would otherwise leave
the tank's AC ground floating. Csup (11 units of 30 um, 19.8 pF) sits across vdd and vss, and a
damping branch of 7.5 ohm of res_generic_po (20 um wide, 3.1 um long) in series with Cdamp
(33 units of 30 um, 59.4 pF) sits across Csup. Alone, the 1 nH lead and Csup resonate near
1.1 GHz with a Q near 25, and on the schematic without the branch a ripple on the board supply
reached vdd 28 dB larger (Design notes, Design failures). With the branch, the resistor is near
sqrt(L / C) and Cdamp, three times Csup, keeps the branch resistive across the resonance.

A resistor in series between the vdd pin and an inner supply node would do the same damping,
but Lt returns to the vdd pin, so that resistor would sit in series with the tank's AC ground and
cost about 1.8 dB of S21. The branch is a shunt, so the tank still sees Csup at 2.44 GHz.

The supply bench (benches/supply.sp) drives an AC ripple on the board supply, ahead of the lead,
with both RF ports in 50 ohm. From ``signoff run signoff/lna_macro.toml``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - board supply to vdd, peak
     - 4.06 dB
     - 4.59 dB
     - 4.24 dB
     - 4.14 dB
   * - at
     - 0.70 GHz
     - 0.79 GHz
     - 0.74 GHz
     - 0.67 GHz
   * - board supply to rfout, peak
     - -13.4 dB
     - -11.1 dB
     - -11.9 dB
     - -14.9 dB
   * - at
     - 0.97 GHz
     - 0.97 GHz
     - 0.96 GHz
     - 0.96 GHz

.. image:: images/supply_ripple.png

The branch costs some gain in band, because it adds a real part to the vdd pin's impedance that
the tank sees in series. On the extracted macro before the gain step, copies of the sp, noise and
tran runs with the branch's resistor taken out put its cost at 0.14 to 0.23 dB of S21 over the
corners. The noise figure moved by 0.013 dB or less and the supply power not at all, since the
branch carries no DC current.

ESD loop
--------

The clamp must carry the human-body-model peak of 1.33 A (2 kV through 1.5 kohm) from rfin to the
vss pin beside it. The kit gives no pulse-current data, so the loop is drawn at one pulse current
density as a rule of thumb: 2.5e7 A/cm2 on the metal's cross-section for a 100 ns pulse. For
1.33 A that is at least 6.3 um of metal3 or metal4 (0.845 um thick) and 14.8 um of metal1 or
metal2 (0.36 um thick), where stacked metals joined by via arrays add.

.. list-table::
   :header-rows: 1

   * - part
     - metal and width
     - vias
   * - rfin route, pin to the clamp's landing
     - metal4, 6.4 um
     - 120 via3
   * - clamp drain bar and landing
     - metal3, 6.4 um
     - 150 via2, 15 for each drain stripe
   * - vss strap over the clamp's guard ring
     - metal1 ring widened by 1.6 um on three sides, stacked to a metal4 plate of 12.94 by
       17.39 um with a 6.4 um exit
     - about 345 via1, 324 via2 and 540 via3
   * - return to the vss pin
     - metal4, 6.4 um
     - 165 via3
   * - vss return to the supply band
     - metal3, 17.84 um
     -

The drain stripes inside the clamp are the generator's metal2 over each drain diffusion. The
wider bar and the vss plate raised the clamp's extracted wiring from 42.9 fF to 56.5 fF, and the
clamp capacitance row was run again (table below).

The core's 3 mA enters at ld through Lt and leaves at ls. Against the kit's DC limits of 6.8 mA
per um of metal3 or metal4 and 0.48 mA a via3, ls is drawn 17.66 um wide on metal4 with 258 via3
and ld 2.4 um wide with 185 via3. vdd runs on a 4 um metal4 bus.

Input clamp
-----------

The clamp's small-signal network is the drain junction Cj(V) behind a body resistance, the
gate-drain overlap Cov to the grounded gate, the extracted wiring Cw at the pad, a drain
resistance ahead of both, and the junction conductance Gj(V). The clamp bench of ``signoff run
signoff/lna_clamp.toml`` fits it to ngspice AC sweeps of the extracted clamp from 100 MHz to
10 GHz and from -0.2 V to vdd, with a residual below 0.002% at every corner. Cj follows
Cj0 (1 + V / Pb) ^ -Mj in reverse bias.

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - capacitance at 0 V
     - 197.0 fF
     - 214.5 fF
     - 203.4 fF
     - 191.4 fF
   * - Cj0
     - 88.7 fF
     - 104.9 fF
     - 99.0 fF
     - 76.5 fF
   * - Cj at vdd
     - 44.4 fF
     - 54.3 fF
     - 52.2 fF
     - 36.5 fF
   * - Pb
     - 0.80 V
     - 0.76 V
     - 0.84 V
     - 0.76 V
   * - Mj
     - 0.589
     - 0.577
     - 0.596
     - 0.575
   * - Cov
     - 48.9 fF
     - 46.3 fF
     - 47.5 fF
     - 50.2 fF
   * - Cw
     - 56.5 fF
     - 56.5 fF
     - 56.5 fF
     - 56.5 fF
   * - drain resistance
     - 0.31 ohm
     - 0.30 ohm
     - 0.32 ohm
     - 0.31 ohm
   * - body resistance
     - 1.56 ohm
     - 1.57 ohm
     - 1.56 ohm
     - 1.56 ohm
   * - Gj at 0 V
     - 0.32 nS
     - 6.8 nS
     - 0.02 nS
     - 14.1 nS

.. image:: images/clamp_capacitance.png

The same bench replaces the fitted network in the matched input by a single fixed capacitor and
reports how far the S11 minimum moves. The clamp's own 0 V capacitance at each corner moves it
by 0.06 MHz or less, because the network's losses are small at 0 V. The tt capacitance of
197.0 fF used at every corner moves it by up to 6.0 MHz, the corners' own spread. The drain
junction alone, with the overlap and the wiring left out, moves it by 37 to 41 MHz, about half of
the 80 MHz band.

.. list-table::
   :header-rows: 1

   * - fixed capacitor
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - own 0 V capacitance
     - -0.05 MHz
     - -0.05 MHz
     - -0.06 MHz
     - -0.02 MHz
   * - tt capacitance, 197.0 fF
     - -0.04 MHz
     - -6.02 MHz
     - -2.26 MHz
     - 1.92 MHz
   * - drain junction alone, Cj0
     - -38.7 MHz
     - -38.8 MHz
     - -37.2 MHz
     - -41.2 MHz

Power-down and wake-up
----------------------

With en low, the enable inverter turns on switches that short iref to vss, so that the reference
keeps flowing and is diverted, and that pull M1's gate, vcas and MBC's gate to vss. It also turns
off the head and foot of vcas's and MBC's dividers. The gain decode holds high_off and low_off
high, so vcash and vcasl are pulled to vss and both switched dividers are off, whatever the gain
pin says (Gain modes, above).

With every cascode gate at vss, the supply current is the leakage of the off M1, cascode and M3
stack, 3.2 nA at ff_hot with the gain pin at either level (pd bench of ``signoff run
signoff/lna.toml``). On the schematic (``make pd-budget`` at ff_hot) 1.52 nA of it flows through
M2a and M2b and 1.14 nA through M3, 0.39 nA through their drain junctions, and the PMOS of the
divider heads, the enable inverter and the decode leak 0.08 nA with gain high and 0.09 nA with
gain low. The reference current is not
part of that figure, and the MIM decoupling draws none.

When en rises, the reference first charges the mirror node, and Rb (10 kohm) then charges Cblk
(3 pF) and M1's gate. Meanwhile vcas's divider charges Ccas, and the divider that the gain pin
selects charges Ccash in high gain or Ccasl in low gain. The output comes within 1 dB of its
settled amplitude 115 to 186 ns after en crosses vdd/2 in high gain (wake bench of ``signoff run
signoff/lna.toml``) and 111 to 184 ns in low gain (switch bench of ``signoff run
signoff/lna_modes.toml``). These times assume that the reference is present when en rises. A
reference that arrives later starts the same sequence when it arrives.

.. image:: images/wake_envelope.png

Low-power mode
--------------

The chip's bias block can select a reference of 150 uA in place of the nominal 300 uA. The 1:10
mirror scales the core current with it, which roughly halves the supply power. At 150 uA and tt
the macro still meets S21 of at least 10 dB at 2.44 GHz, S11 of -8 dB or better from 2.40 to
2.48 GHz and a noise figure of at most 5 dB at 2.44 GHz, the same limits as in normal operation.
Gain sets the least reference, 125 uA at tt, with 0.16 dB of margin there.

The low_power bench of signoff/lna_macro.toml (python3 -m lna.low_power) simulates the macro's
flat extraction in high gain at references from 300 uA down in steps of 25 uA and takes the least
one above the first that misses a limit. Its row holds that least reference to 200 uA at tt. The
supply power counts the reference and is the DC supply current of an operating point times vdd.
The table is from ``signoff run signoff/lna_macro.toml`` at tt. On the macro with the gain pin
the bench has not been run at the other corners, nor in low gain.

.. list-table::
   :header-rows: 1

   * - reference
     - supply power
     - S21
     - worst S11
     - NF
   * - 300 uA
     - 5.98 mW
     - 14.52 dB
     - -26.05 dB
     - 2.29 dB
   * - 200 uA
     - 4.12 mW
     - 12.77 dB
     - -24.13 dB
     - 2.64 dB
   * - 150 uA
     - 3.17 mW
     - 11.25 dB
     - -21.60 dB
     - 3.00 dB
   * - 125 uA
     - 2.68 mW
     - 10.16 dB
     - -19.69 dB
     - 3.30 dB
   * - 100 uA
     - 2.20 mW
     - 8.68 dB
     - -17.80 dB
     - 3.77 dB

Stability, wake-up, linearity and mismatch have not been simulated at 150 uA, so the mode is
characterised for gain, match and noise alone.

Linearity
---------

From ``make linearity`` on the extracted macro, outside CI (2,845 s on 8 cores). IIP3 is taken
from two tones 5 MHz apart at -30 dBm each, and the 1 dB compression point from the gain of a
2.44 GHz tone at input levels of -40 to 0 dBm, in high gain (compression bench) and in low gain
(linearity_low bench of signoff/lna_modes.toml). The blockers are a 2.0 GHz tone at -30 to
-10 dBm and a 5.5 GHz tone at -10 dBm at the pad beside a -40 dBm tone at 2.44 GHz, and the table
gives how far that tone's gain falls. The overload record is a 0 dBm tone at 2.44 GHz, on from
100 to 300 ns over a -40 dBm tone that runs throughout. It gives the pad's voltage during the
large tone, and how far the gain of the -40 dBm tone 1 us after the large tone stops lies below
its gain before. The IIP3, blocker and overload records are in high gain. The IIP3, compression
and blocker records ran on the extraction drawn before the low-gain tie, which is open in high
gain, and their gains at -40 dBm lie within 0.01 dB of the overload record's, which has the tie.

.. list-table:: Large-signal gain in both modes
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - input 1 dB compression point, high gain
     - -9.4 dBm
     - -11.0 dBm
     - -12.1 dBm
     - -9.3 dBm
   * - input 1 dB compression point, low gain
     - -7.9 dBm
     - -10.0 dBm
     - -11.4 dBm
     - -7.6 dBm
   * - gain at -40 dBm, high gain
     - 14.51 dB
     - 14.00 dB
     - 15.21 dB
     - 13.35 dB
   * - gain at -40 dBm, low gain
     - 1.88 dB
     - 1.46 dB
     - 2.60 dB
     - 0.65 dB
   * - gain at -10 dBm, high gain
     - 13.85 dB
     - 12.83 dB
     - 13.80 dB
     - 12.64 dB
   * - gain at -10 dBm, low gain
     - 1.29 dB
     - 0.46 dB
     - 1.39 dB
     - -0.04 dB
   * - gain at 0 dBm, high gain
     - 6.88 dB
     - 6.37 dB
     - 6.66 dB
     - 6.61 dB
   * - gain at 0 dBm, low gain
     - -1.76 dB
     - -3.16 dB
     - -2.50 dB
     - -2.42 dB

.. list-table:: High gain
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - IIP3
     - -0.02 dBm
     - -0.71 dBm
     - -2.81 dBm
     - -1.51 dBm
   * - gain loss, 2.0 GHz blocker at -30 dBm
     - 0.02 dB
     - 0.03 dB
     - 0.04 dB
     - 0.02 dB
   * - gain loss, 2.0 GHz blocker at -20 dBm
     - 0.14 dB
     - 0.29 dB
     - 0.38 dB
     - 0.18 dB
   * - gain loss, 2.0 GHz blocker at -15 dBm
     - 0.37 dB
     - 1.05 dB
     - 1.24 dB
     - 0.45 dB
   * - gain loss, 2.0 GHz blocker at -10 dBm
     - 1.65 dB
     - 3.11 dB
     - 3.60 dB
     - 0.94 dB
   * - gain loss, 5.5 GHz blocker at -10 dBm
     - 0.13 dB
     - 0.12 dB
     - 0.17 dB
     - 0.10 dB
   * - pad voltage during 0 dBm, highest
     - 0.254 V
     - 0.249 V
     - 0.250 V
     - 0.257 V
   * - pad voltage during 0 dBm, lowest
     - -0.330 V
     - -0.309 V
     - -0.315 V
     - -0.327 V
   * - gain not recovered 1 us after 0 dBm
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB

The compression point is interpolated linearly in dB between input levels 5 dB apart. The figure
draws both modes at tt, ss_hot and ff_hot.

.. image:: images/large_signal_gain.png

A Bluetooth Low Energy receiver must work with a wanted signal of up to -10 dBm (Bluetooth Core
Specification, Volume 6, Part A, Section 4, Receiver characteristics). At -10 dBm the macro's gain
in high gain is 0.66 dB below its small-signal gain at tt and 0.71 dB at ff_hot. At the slow
corners it is 1.17 dB below at ss_hot and 1.41 dB at ss_cold, past their compression points of
-11.0 and -12.1 dBm, so a receiver that takes the maximum input must allow for that loss and the
harmonics that come with it. Up to -10 dBm M1 itself sets the compression, so low gain loses about
as much there, 0.59 to 1.21 dB in this record, within 0.02 dB of the compression_low row, which
runs the same tone in a deck of its own. Above -10 dBm the tank's swing limits high gain, so the
modes part. A 0 dBm tone costs high gain 6.7 to 8.5 dB and low gain 3.1 to 5.1 dB.

A 0 dBm tone swings the pad from -0.33 to +0.26 V in high gain. 20 ns after such a tone ends the
gain still reads 1.5 to 1.9 dB high, and it returns to within 0.02 dB after 200 ns and within
0.001 dB after 1 us (from the overload waveforms).

The same section sets out-of-band blockers at -30 dBm from 30 to 2000 MHz and from 3000 MHz to
12.75 GHz, and at -35 dBm from 2003 to 2399 MHz and from 2484 to 2997 MHz, beside a wanted signal
at -67 dBm. A -30 dBm blocker at 2.0 GHz costs the wanted tone at most 0.04 dB of gain, and a
blocker at 5.5 GHz costs at most 0.17 dB even at -10 dBm. The wanted tone of these records is
-40 dBm, far below compression, so a -67 dBm wanted signal sees the same loss. Blockers between
2003 and 2997 MHz have not been simulated, nor blockers in low gain.

Views
-----

The macro is delivered with these views:

.. list-table::
   :header-rows: 1

   * - view
     - file
     - made by
   * - layout
     - build/gds/lna.gds, with both leaves as subcells
     - layout/lna.tcl (``make layout``)
   * - abstract
     - lef/lna.lef
     - layout/lna.tcl, checked against the layout and a fresh build
   * - netlist
     - spice/lna.spice with spice/lna_clamp.spice and spice/lna_core.spice
     - hand-written
   * - small-signal model
     - model/lna.va, compiled to build/model/lna.osdi, with each corner's card model.spice or
       model_low.spice from build/signoff/lna/spec/model/CORNER
     - ``make build``, and the model bench for the cards
   * - two-port
     - build/views/lna_CORNER_high_gain.s2p and lna_CORNER_low_gain.s2p for tt, ss_hot, ss_cold
       and ff_hot
     - ``make views``

``make views`` runs the sp bench of signoff/lna.toml and the modes bench of signoff/lna_modes.toml
on the flat extraction of the macro at the four corners, and writes each corner's two-port in each
gain mode with scikit-rf (python3 -m lna.views) as a Touchstone file of real and imaginary parts
in 50 ohm. The high-gain view comes from the sp bench and the low-gain view from the modes bench's
low-gain sweeps, both from 10 MHz to 20 GHz on a grid of 100 points a decade, with the band from
2.40 to 2.48 GHz every 2.5 MHz. Port 1 is the testbench's rfin side and port 2 its rfout side.
Each file is the macro with its testbench around it: the 100 fF pads, Lg, Ls and Lt of
spice/match.spice with their Q of 10, and the 1 nH supply lead. A package or board simulation
takes the file of the selected mode as a two-port between its antenna-side network and the next
stage, in place of the macro, its pads and its inductors. Where the package's own inductors
replace the lumped ones, the view no longer applies, and the Verilog-A model with its corner's
card (see Model) and the package's inductors in place of the testbench's should be used instead.

Model
-----

model/lna.va is a linear Verilog-A model of the macro, compiled by OpenVAF (``make build`` writes
build/model/lna.osdi). Its module lna_model has the ports rfin, lg, ls, ld, rfout, iref, vdd and
vss, so a subcircuit named lna around it takes the place of the macro between the inductors. The
gain pin is an instance parameter, low_gain, 0 for high gain and 1 for the low-gain mode.

The parameter defaults in model/lna.va are placeholders and do not describe the macro. The model
bench writes each corner's values as a .model card, model.spice for high gain and model_low.spice
for low gain, in build/signoff/lna/spec/model/CORNER after ``make test``, and an instance must
carry that card. Each file holds the card and the subcircuit lna in its mode, so a simulation
includes the file of its corner and mode in place of spice/lna.spice.

The model's equations are those of the small-signal circuit:

* the clamp network above at 0 V,
* Cblk and Rb from the mirror node to M1's gate,
* M1 as Cgs, its couplings to its drain and to ld, gm with the body's transconductance, their
  transcapacitances, gds and a drain noise current 4 k T gamma gm,
* the capacitance at M1's drain against the cascode into ld, which is a current buffer with its
  own gm, transcapacitance, gds, noise and coupling to ld,
* in low gain, the dump cascode M3 as a second current buffer from M1's drain into vdd, with its
  own gm, transcapacitance, gds and noise,
* Rd, Cout, Rbl, and Csup with the damping branch beside it, a resistor and its noise in series
  with a capacitor,
* the macro's own wiring on each of its nets, and its couplings beside Cblk and Cout.

With low_gain = 0 the cascode into ld stands for M2a and M2b together and M3 is absent. With
low_gain = 1 the cascode into ld takes M2a's values alone and M3 takes the rest of M1's signal
current into vdd. M3 is a buffer of its own rather than a share of the cascode's gm, so that M2a's
noise current, which leaves its source into M1's drain, returns mostly through M3 and reaches ld
in three quarters as in the circuit.

The model bench (``python3 -m lna.model``) takes the parameters at each corner from the drawn
cells: the clamp fit of the extracted clamp, the admittance matrix of the extracted core between
g, s, M1's drain, d, iref and vdd at 2.44 GHz in each mode, with its ports held at the macro's
operating point in that mode, the noise currents of M1, the cascode and M3 from .noise runs of the
core in each mode, each MIM and resistor of spice/lna.spice measured alone, and the macro's
wiring. M1's values come from high gain, the cascode's from each mode and M3's from low gain. The
wiring is the flat extraction's capacitance between each pair of nets less what the leaf
extractions already hold, so that the core's own capacitance is not counted twice. The bench then
runs the flat extraction of the macro and the model in benches/fixture.spice in both modes and
compares S21 and the noise figure. The model bench of ``signoff run signoff/lna.toml`` and that of
``signoff run signoff/lna_modes.toml`` print the same figures.

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21, extracted macro, high gain
     - 14.52 dB
     - 14.02 dB
     - 15.23 dB
     - 13.35 dB
   * - S21, model, high gain
     - 14.49 dB
     - 14.01 dB
     - 15.22 dB
     - 13.29 dB
   * - worst S11 in the band, model, high gain
     - -25.8 dB
     - -27.3 dB
     - -23.7 dB
     - -22.7 dB
   * - noise figure, model, high gain
     - 2.29 dB
     - 2.92 dB
     - 1.81 dB
     - 2.68 dB
   * - S21, extracted macro, low gain
     - 1.88 dB
     - 1.47 dB
     - 2.61 dB
     - 0.63 dB
   * - S21, model, low gain
     - 1.87 dB
     - 1.48 dB
     - 2.61 dB
     - 0.61 dB
   * - noise figure, extracted macro, low gain
     - 7.11 dB
     - 8.32 dB
     - 6.23 dB
     - 8.03 dB
   * - noise figure, model, low gain
     - 7.08 dB
     - 8.30 dB
     - 6.21 dB
     - 7.98 dB
   * - gm of M1
     - 44.5 mS
     - 40.0 mS
     - 50.1 mS
     - 39.6 mS
   * - gamma of M1
     - 1.64
     - 1.78
     - 1.68
     - 1.57
   * - gm of the cascode, high gain
     - 49.3 mS
     - 43.2 mS
     - 55.8 mS
     - 47.3 mS
   * - gm of M2a, low gain
     - 12.3 mS
     - 10.8 mS
     - 13.9 mS
     - 11.8 mS
   * - gm of M3, low gain
     - 34.7 mS
     - 30.5 mS
     - 39.5 mS
     - 33.1 mS
   * - share of M1's signal current into ld, low gain
     - 0.258
     - 0.258
     - 0.257
     - 0.259
