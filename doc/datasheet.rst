2.4 GHz Bluetooth receive LNA for SKY130
========================================

The macro is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz band. It is an
inductively degenerated cascode of nfet_01v8 devices, M1 and M2, with a grounded-gate NMOS ESD
clamp of 200 um on the RF pad. A 1:10 wide-swing cascode mirror, fed by a 300 uA reference,
biases M1 through Rb and the DC-blocking capacitor Cblk, and holds the core current within 8% of
3.0 mA over process, supply and temperature. The output is an LC tank to the supply, damped by
Rd and matched to 50 ohm by a series MIM capacitor. An enable pin powers the amplifier down.

The macro is delivered whole as the drawn cell lna (layout/lna.tcl), 131.04 um by 454.00 um
(59,492 um2). It places the two leaf cells, lna_clamp and lna_core, and draws every MIM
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
     - tank node and drain of M2, to vdd through Lt
   * - rfout
     - out
     - RF output, 50 ohm
   * - en
     - in
     - 1.8 V CMOS enable, high amplifies and low powers down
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
     - 0.000 98.000 110.200 102.000
   * - lg
     - left
     - 0.000 30.500 18.340 34.500
   * - en
     - bottom
     - 56.990 0.000 57.490 24.140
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
     - 128.450 20.700 131.040 23.300

The RF path runs along the bottom of the macro. The clamp sits at the left edge between rfin and
the lg pin, Cblk joins lg to the core's gate, and Cout, Rd and Rbl sit at the right edge with ld
and rfout. Rb lies along the bottom edge. Cbias and Ccas sit above the core, the supply band
(vdd on metal4 over vss on metal3) above them, and Csup with the damping branch fills the rest.
ls must reach Ls on wide metal, because every nanohenry at M1's source moves the input match.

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
   * - enable
     - 0 V to vdd, 1 ns edges through 1 kohm in the testbenches
   * - source and load
     - 50 ohm
   * - pad capacitance
     - 100 fF at rfin and at rfout
   * - supply lead
     - 1 nH and 0.2 ohm from the board supply to vdd in the testbenches
   * - Lg, Ls, Lt
     - 8.094 nH, 0.877 nH and 6.385 nH, each with a Q of 10 at 2.44 GHz (spice/match.spice)

The corners of the sign-off are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, high res and cap),
ss_cold (1.62 V, -40 C, high res and cap) and ff_hot (1.98 V, 85 C, low res and cap).

Performance
-----------

From ``signoff run`` of signoff/lna.toml, signoff/lna_macro.toml, signoff/lna_core.toml and
signoff/lna_clamp.toml (``make test``). Each value is the worst over the corners on which its row
is judged. The rows of signoff/lna.toml read the flat extraction of the whole macro, the core and
clamp rows their own cells extracted, and the model row compares the Verilog-A model with the
extracted macro.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - corner
     - run
   * - S21 at 2.44 GHz
     - at least 10 dB
     - 13.32 dB
     - ff_hot
     - extracted macro
   * - worst S11, 2.40 to 2.48 GHz
     - at most -8 dB
     - -22.43 dB
     - ff_hot
     - extracted macro
   * - noise figure at 2.44 GHz
     - at most 5 dB
     - 2.82 dB
     - ss_hot
     - extracted macro
   * - supply power, reference included
     - at most 12 mW, budget 6 mW
     - 5.90 mW
     - tt
     - extracted macro
   * - power-down supply current, reference excluded
     - at most 2 uA
     - 0.0026 uA
     - ff_hot
     - extracted macro
   * - wake-up to within 1 dB of the settled output
     - at most 500 ns
     - 223 ns
     - ss_hot
     - extracted macro
   * - transient gain, -40 dBm tone
     - at least 10 dB
     - 13.33 dB
     - ff_hot
     - extracted macro
   * - least mu, 10 MHz to 20 GHz
     - at least 1
     - 1.014
     - ss_hot
     - extracted macro
   * - S21 over 30 mismatch samples
     - at least 10 dB
     - 14.24 dB
     - tt
     - extracted macro
   * - IIP3 (stretch)
     - at least -12 dBm
     - -0.55 dBm
     - tt
     - extracted macro
   * - model against circuit, S21 at 2.44 GHz
     - at most 1 dB
     - 0.031 dB
     - ff_hot
     - model and extracted macro
   * - gain from the board supply to vdd, 10 MHz to 6 GHz
     - at most 6 dB
     - 4.56 dB
     - ss_hot
     - extracted macro
   * - core current for the 300 uA reference
     - 2.7 to 3.3 mA
     - 2.90 to 3.22 mA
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

.. list-table:: Figures at each corner, extracted macro
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21 at 2.44 GHz
     - 14.49 dB
     - 14.05 dB
     - 15.15 dB
     - 13.32 dB
   * - worst S11 in the band
     - -25.21 dB
     - -26.32 dB
     - -22.95 dB
     - -22.43 dB
   * - S22 at 2.44 GHz
     - -21.66 dB
     - -12.82 dB
     - -13.28 dB
     - -13.48 dB
   * - noise figure
     - 2.22 dB
     - 2.82 dB
     - 1.76 dB
     - 2.62 dB
   * - least mu
     - 1.018
     - 1.014
     - 1.014
     - 1.022
   * - transient gain
     - 14.48 dB
     - 14.03 dB
     - 15.13 dB
     - 13.33 dB
   * - wake-up
     - 163 ns
     - 223 ns
     - 208 ns
     - 135 ns
   * - core current (extracted core)
     - 2.980 mA
     - 2.925 mA
     - 2.897 mA
     - 3.221 mA

M1's gate resistance is in neither the kit's model (rgatemod = 0) nor the capacitance-only
extraction, so the noise figures above leave it out. Its poly, 48 ohm per square over 80 fingers of
5 um contacted at both ends, is about 1.67 ohm, and a schematic run that still carries it as a
resistor in series with M1's gate (``signoff sim signoff/lna.toml noise --schematic``) puts its
share of the noise figure at 0.096 dB at tt, 0.101 dB at ss_hot, 0.083 dB at ss_cold and
0.105 dB at ff_hot.

At tt the figure of merit G / ((F - 1) P) is 7.1 per mW, from S21, the noise factor and the
supply power above.

Frequency response
------------------

The long records come from the Verilog-A model (model bench of ``signoff run
signoff/lna.toml``), whose S21 lies within 0.031 dB of the extracted macro's at 2.44 GHz. With
the damped supply decoupling the extracted macro's S21 has no second peak where the supply lead
once resonated with Csup. It rises steadily from -26 dB at 0.3 GHz and -4 dB at 1.1 GHz to the
band at tt (sp bench).

.. image:: images/s_parameters.png

.. image:: images/noise_figure.png

Supply decoupling
-----------------

The macro carries its own decoupling, because the bond wire's inductance would otherwise leave
the tank's AC ground floating. Csup (11 units of 30 um, 19.8 pF) sits across vdd and vss, and a
damping branch of 7.5 ohm of res_generic_po (20 um wide, 3.1 um long) in series with Cdamp
(33 units of 30 um, 59.4 pF) sits across Csup. Alone, the 1 nH lead and Csup resonate near
1.1 GHz with a Q near 25, and a ripple on the board supply reached vdd 28 dB larger. With
the branch, the resistor is near sqrt(L / C) and Cdamp, three times Csup, keeps the branch
resistive across the resonance.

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
     - 4.03 dB
     - 4.56 dB
     - 4.21 dB
     - 4.11 dB
   * - at
     - 0.70 GHz
     - 0.79 GHz
     - 0.74 GHz
     - 0.67 GHz
   * - board supply to rfout, peak
     - -13.3 dB
     - -11.0 dB
     - -11.8 dB
     - -14.7 dB
   * - at
     - 0.98 GHz
     - 0.98 GHz
     - 0.96 GHz
     - 2.20 GHz

.. image:: images/supply_ripple.png

The branch costs some gain in band, because it adds a real part to the vdd pin's impedance that
the tank sees in series. With the branch's resistor taken out of the extracted macro, in copies
of the sp, noise and tran runs above, S21 is 14.72, 14.25, 15.33 and 13.46 dB at tt, ss_hot,
ss_cold and ff_hot, so the branch costs 0.14 to 0.23 dB of S21. The noise figure moves by
0.013 dB or less and the supply power not at all, since the branch carries no DC current.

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
and ld 2.6 um wide with 185 via3. vdd runs on a 4 um metal4 bus.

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
     - 0.576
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
     - -6.03 MHz
     - -2.27 MHz
     - 1.93 MHz
   * - drain junction alone, Cj0
     - -38.8 MHz
     - -38.8 MHz
     - -37.2 MHz
     - -41.3 MHz

Power-down and wake-up
----------------------

With en low, the enable inverter turns on switches that short iref to vss, so that the reference
keeps flowing and is diverted, and that pull M1's gate and both cascode gates to vss. It also turns
off the PMOS that feeds the cascode dividers. The supply current is then the leakage of the off M1 and M2 stack, 2.6 nA at
ff_hot. The reference current is not part of that figure, and the MIM decoupling draws none.

When en rises, the reference charges the mirror node within about 20 ns, and Rb (10 kohm) then
charges Cblk (3 pF) and M1's gate, while the cascode divider charges Ccas (5 pF). The output
comes within 1 dB of its settled amplitude 135 to 223 ns after en crosses vdd/2 (wake bench of
``signoff run signoff/lna.toml``). These times assume that the reference is present when en rises. A reference
that arrives later starts the same sequence when it arrives.

.. image:: images/wake_envelope.png

Low-power mode
--------------

The chip's bias block can select a reference of 150 uA in place of the nominal 300 uA. The 1:10
mirror scales the core current with it, which roughly halves the supply power. At 150 uA the
macro still meets S21 of at least 10 dB at 2.44 GHz, S11 of -8 dB or better from 2.40 to 2.48 GHz
and a noise figure of at most 5 dB at 2.44 GHz at every corner, the same limits as in normal
operation. Gain sets the least reference, with 0.40 dB of margin at ff_hot and 0.66 dB at ss_hot.

The low_power bench of signoff/lna_macro.toml (python3 -m lna.low_power) simulates the macro's
flat extraction at references from 300 uA down in steps of 25 uA and takes the least one above
the first that misses a limit. Its row holds that least reference to 200 uA at tt. The table is
from ``signoff sim signoff/lna_macro.toml low_power`` at the four corners. The supply power counts
the reference and is the DC supply current of an operating point times vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - least reference
     - power at 300 uA
     - power at 150 uA
     - S21 at 150 uA
     - worst S11 at 150 uA
     - NF at 150 uA
   * - tt
     - 125 uA
     - 5.89 mW
     - 3.09 mW
     - 11.49 dB
     - -20.51 dB
     - 2.84 dB
   * - ss_hot
     - 150 uA
     - 5.20 mW
     - 2.70 mW
     - 10.66 dB
     - -22.39 dB
     - 3.70 dB
   * - ss_cold
     - 100 uA
     - 5.14 mW
     - 2.68 mW
     - 12.44 dB
     - -22.68 dB
     - 2.22 dB
   * - ff_hot
     - 150 uA
     - 6.99 mW
     - 3.69 mW
     - 10.40 dB
     - -17.23 dB
     - 3.31 dB

Stability, wake-up, linearity and mismatch have not been simulated at 150 uA, so the mode is
characterised for gain, match and noise alone.

Linearity
---------

From ``make linearity`` on the extracted macro, outside CI (594 s on 8 cores). IIP3 is taken from
two tones 5 MHz apart at -30 dBm each, and the 1 dB compression point from the gain of a 2.44 GHz
tone at input levels of -40 to 0 dBm. The blockers are a 2.0 GHz tone at -30 to -10 dBm and a
5.5 GHz tone at -10 dBm at the pad beside a -40 dBm tone at 2.44 GHz, and the table gives how far
that tone's gain falls. The overload record is a 0 dBm tone at 2.44 GHz, on from 100 to 300 ns
over a -40 dBm tone that runs throughout. It gives the gain of the 0 dBm tone, the pad's voltage
during it, and how far the gain of the -40 dBm tone 1 us after the large tone stops lies below its
gain before.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - IIP3
     - -0.55 dBm
     - -1.74 dBm
     - -3.07 dBm
     - -1.34 dBm
   * - input 1 dB compression point
     - -9.5 dBm
     - -11.8 dBm
     - -12.4 dBm
     - -9.4 dBm
   * - gain loss, 2.0 GHz blocker at -30 dBm
     - 0.01 dB
     - 0.03 dB
     - 0.04 dB
     - 0.02 dB
   * - gain loss, 2.0 GHz blocker at -20 dBm
     - 0.13 dB
     - 0.30 dB
     - 0.36 dB
     - 0.15 dB
   * - gain loss, 2.0 GHz blocker at -15 dBm
     - 0.38 dB
     - 1.17 dB
     - 1.27 dB
     - 0.40 dB
   * - gain loss, 2.0 GHz blocker at -10 dBm
     - 1.80 dB
     - 3.33 dB
     - 3.69 dB
     - 1.00 dB
   * - gain loss, 5.5 GHz blocker at -10 dBm
     - 0.14 dB
     - 0.15 dB
     - 0.18 dB
     - 0.11 dB
   * - gain at 0 dBm
     - 6.78 dB
     - 6.31 dB
     - 6.59 dB
     - 6.52 dB
   * - pad voltage during 0 dBm, highest
     - 0.253 V
     - 0.249 V
     - 0.251 V
     - 0.255 V
   * - pad voltage during 0 dBm, lowest
     - -0.331 V
     - -0.311 V
     - -0.317 V
     - -0.326 V
   * - gain not recovered 1 us after 0 dBm
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB

The compression point is interpolated linearly in dB between input levels 5 dB apart.

.. image:: images/large_signal_gain.png

A Bluetooth Low Energy receiver must work with a wanted signal of up to -10 dBm (Bluetooth Core
Specification, Volume 6, Part A, Section 4, Receiver characteristics). At -10 dBm the macro's gain
is 0.72 dB below its small-signal gain at tt and 0.73 dB at ff_hot. At the slow corners it is
1.34 dB below at ss_hot and 1.49 dB at ss_cold, past their compression points of -11.8 and
-12.4 dBm, so a receiver that takes the maximum input must allow for that loss and the harmonics
that come with it. A 0 dBm tone leaves 6.3 to 6.8 dB of gain and swings the pad from -0.33 to
+0.26 V. 20 ns after such a tone ends the gain still reads 1.4 to 1.9 dB high, and it returns to
within 0.02 dB after 200 ns and within 0.002 dB after 1 us (from the overload waveforms).

The same section sets out-of-band blockers at -30 dBm from 30 to 2000 MHz and from 3000 MHz to
12.75 GHz, and at -35 dBm from 2003 to 2399 MHz and from 2484 to 2997 MHz, beside a wanted signal
at -67 dBm. A -30 dBm blocker at 2.0 GHz costs the wanted tone at most 0.04 dB of gain, and a
blocker at 5.5 GHz costs at most 0.18 dB even at -10 dBm. The wanted tone of these records is
-40 dBm, far below compression, so a -67 dBm wanted signal sees the same loss. Blockers between
2003 and 2997 MHz have not been simulated.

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
     - model/lna.va, compiled to build/model/lna.osdi
     - ``make build``
   * - two-port
     - build/views/lna_CORNER.s2p for tt, ss_hot, ss_cold and ff_hot
     - ``make views``

``make views`` runs the sp bench on the flat extraction of the macro at the four corners and
writes each corner's two-port with scikit-rf (python3 -m lna.views) as a Touchstone file of real
and imaginary parts in 50 ohm, from 10 MHz to 20 GHz on the sp bench's grid of 100 points a decade,
with the band from 2.40 to 2.48 GHz every 2.5 MHz. Port 1 is the testbench's rfin side and port 2
its rfout side. Each file is the macro with its testbench around it: the 100 fF pads, Lg, Ls and Lt
of spice/match.spice with their Q of 10, and the 1 nH supply lead. A package or board simulation
takes the file as a two-port between its antenna-side network and the next stage, in place of
the macro, its pads and its inductors. Where the package's own inductors replace the lumped ones,
the view no longer applies, and the Verilog-A model with the package's inductors in place of
the testbench's should be used instead.

Model
-----

model/lna.va is a linear Verilog-A model of the macro, compiled by OpenVAF (``make build`` writes
build/model/lna.osdi). Its module lna_model has the ports rfin, lg, ls, ld, rfout, iref, vdd and
vss, so a subcircuit named lna around it takes the place of the macro between the inductors. Its
equations are those of the small-signal circuit:

* the clamp network above at 0 V,
* Cblk and Rb from the mirror node to M1's gate,
* M1 as Cgs, its couplings to its drain and to ld, gm with the body's transconductance, their
  transcapacitances, gds and a drain noise current 4 k T gamma gm,
* the capacitance at M1's drain against the cascode, which is a current buffer with its own gm,
  transcapacitance, gds, noise and coupling to ld,
* Rd, Cout, Rbl, and Csup with the damping branch beside it, a resistor and its noise in series
  with a capacitor,
* the macro's own wiring on each of its nets, and its couplings beside Cblk and Cout.

The model bench (``python3 -m lna.model``) takes the parameters at each corner from the drawn
cells: the clamp fit of the extracted clamp, the admittance matrix of the extracted core between
g, s, M1's drain, d and iref at 2.44 GHz with its ports held at the macro's operating point, the
noise currents of M1 and M2 from a .noise run of the core, each MIM and resistor of
spice/lna.spice measured alone, and the macro's wiring. The wiring is the flat extraction's
capacitance between each pair of nets less what the leaf extractions already hold, so that the
core's own 81 fF on g is not counted twice. The bench then runs the flat extraction of the macro
and the model in benches/fixture.spice and compares S21.

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21, extracted macro
     - 14.49 dB
     - 14.05 dB
     - 15.15 dB
     - 13.32 dB
   * - S21, model
     - 14.47 dB
     - 14.05 dB
     - 15.14 dB
     - 13.29 dB
   * - worst S11 in the band, model
     - -25.3 dB
     - -25.9 dB
     - -22.9 dB
     - -22.4 dB
   * - noise figure, model
     - 2.22 dB
     - 2.81 dB
     - 1.76 dB
     - 2.62 dB
   * - gm of M1
     - 44.3 mS
     - 39.9 mS
     - 49.8 mS
     - 39.4 mS
   * - gamma of M1
     - 1.64
     - 1.79
     - 1.68
     - 1.57

