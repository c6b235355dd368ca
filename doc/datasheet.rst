2.4 GHz Bluetooth receive LNA for SKY130
========================================

The macro is a single-ended low-noise amplifier for the 2.40 to 2.48 GHz band. It is an
inductively degenerated cascode of nfet_01v8 devices, M1 and M2, with a grounded-gate NMOS ESD
clamp of 200 um on the RF pad. A 1:10 wide-swing cascode mirror, fed by a 300 uA reference,
biases M1 through Rb and the DC-blocking capacitor Cblk, and holds the core current within 8% of
3.0 mA over process, supply and temperature. The output is an LC tank to the supply, damped by
Rd and matched to 50 ohm by a series MIM capacitor. An enable pin powers the amplifier down.

The drawn part of the macro is two cells, lna_clamp and lna_core. The MIM capacitors, the
res_high_po resistors and the wiring between the cells are given in spice/lna.spice. The gate,
source and tank inductors are outside the macro.

Every figure in this document is from the extracted cells (capacitance only) unless it says
otherwise, and each table names the run that made it. The curves are drawn by ``make plots``
(python3 -m lna.plots) from those runs, and the cell pictures by ``make pictures``.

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

The cells' abstracts are lef/lna_clamp.lef and lef/lna_core.lef. Positions are in um from each
cell's lower left corner. lna_clamp is 16.005 um by 12.100 um and lna_core 52.175 um by 35.730 um.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - layer
     - rectangle (x0 y0 x1 y1)
   * - lna_clamp
     - pad
     - met3
     - 12.005 4.050 16.005 8.050
   * - lna_clamp
     - vss
     - met1
     - 0.150 0.150 0.380 11.950
   * - lna_core
     - g
     - met3
     - 0.975 3.400 1.575 20.860
   * - lna_core
     - s
     - met3
     - 23.015 0.000 28.495 3.000
   * - lna_core
     - d
     - met3
     - 23.015 17.400 28.495 20.400
   * - lna_core
     - vcas
     - met3
     - 47.495 16.100 51.275 17.000
   * - lna_core
     - iref
     - met2
     - 27.535 16.050 27.815 23.955
   * - lna_core
     - en
     - met3
     - 7.595 20.800 10.835 21.200
   * - lna_core
     - vdd
     - met1
     - 3.525 28.350 8.945 28.650
   * - lna_core
     - vss
     - met1
     - 0.975 22.150 52.175 22.450

The core's g pin is M1's gate behind the gate-resistance estimate, s and d are M1's source and
M2's drain, and vcas is M2's gate, which Ccas must decouple to vss. s must reach Ls on wide
metal, because every nanohenry at M1's source moves the input match.

.. image:: images/lna_clamp.png
   :width: 45%

.. image:: images/lna_core.png
   :width: 45%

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
   * - Lg, Ls, Lt
     - 7.737 nH, 0.855 nH and 6.047 nH, each with a Q of 10 at 2.44 GHz (spice/match.spice)

The corners of the sign-off are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, high res and cap),
ss_cold (1.62 V, -40 C, high res and cap) and ff_hot (1.98 V, 85 C, low res and cap).

Performance
-----------

From ``signoff run signoff/lna.toml``, ``signoff run signoff/lna_core.toml`` and ``signoff run
signoff/lna_clamp.toml`` (``make test``). Each value is the worst over the corners on which its row
is judged. The model row compares the Verilog-A model with the extracted circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - corner
     - run
   * - S21 at 2.44 GHz
     - at least 10 dB
     - 12.19 dB
     - ff_hot
     - extracted
   * - worst S11, 2.40 to 2.48 GHz
     - at most -8 dB
     - -18.47 dB
     - ff_hot
     - extracted
   * - noise figure at 2.44 GHz
     - at most 5 dB
     - 2.94 dB
     - ss_hot
     - extracted
   * - supply power, reference included
     - at most 12 mW, budget 6 mW
     - 5.91 mW
     - tt
     - extracted
   * - power-down supply current, reference excluded
     - at most 2 uA
     - 0.0026 uA
     - ff_hot
     - extracted
   * - wake-up to within 1 dB of the settled output
     - at most 500 ns
     - 174 ns
     - ss_hot
     - extracted
   * - transient gain, -40 dBm tone
     - at least 10 dB
     - 12.21 dB
     - ff_hot
     - extracted
   * - least mu, 10 MHz to 20 GHz
     - at least 1
     - 1.020
     - ss_hot
     - extracted
   * - S21 over 30 mismatch samples
     - at least 10 dB
     - 13.54 dB
     - tt
     - extracted
   * - IIP3 (stretch)
     - at least -12 dBm
     - 0.19 dBm
     - tt
     - extracted
   * - model against circuit, S21 at 2.44 GHz
     - at most 1 dB
     - 0.014 dB
     - ff_hot
     - model and extracted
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
     - 200.8 fF
     - ss_hot
     - extracted clamp

.. list-table:: Figures at each corner
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21 at 2.44 GHz
     - 13.89 dB
     - 13.78 dB
     - 14.87 dB
     - 12.19 dB
   * - worst S11 in the band
     - -27.96 dB
     - -25.44 dB
     - -23.04 dB
     - -18.47 dB
   * - noise figure
     - 2.32 dB
     - 2.94 dB
     - 1.84 dB
     - 2.74 dB
   * - wake-up
     - 140 ns
     - 174 ns
     - 170 ns
     - 107 ns
   * - core current
     - 2.980 mA
     - 2.925 mA
     - 2.897 mA
     - 3.221 mA

Frequency response
------------------

The long records come from the Verilog-A model (model bench of ``signoff run
signoff/lna.toml``), whose S21 lies within 0.015 dB of the extracted circuit's at 2.44 GHz.
The peak in S21 near 1.1 GHz lies at the resonance of the testbench's 1 nH supply lead with the
macro's 20 pF decoupling (1.13 GHz).

.. image:: images/s_parameters.png

.. image:: images/noise_figure.png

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
     - 183.3 fF
     - 200.8 fF
     - 189.8 fF
     - 177.7 fF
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
     - 42.9 fF
     - 42.9 fF
     - 42.9 fF
     - 42.9 fF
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
183.3 fF used at every corner moves it by up to 6.3 MHz, the corners' own spread. The drain
junction alone, with the overlap and the wiring left out, moves it by 34 to 38 MHz, almost half of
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
   * - tt capacitance, 183.3 fF
     - -0.06 MHz
     - -6.33 MHz
     - -2.38 MHz
     - 2.00 MHz
   * - drain junction alone, Cj0
     - -35.2 MHz
     - -35.4 MHz
     - -33.6 MHz
     - -37.8 MHz

Power-down and wake-up
----------------------

With en low, the enable inverter turns on switches that short iref to vss, so that the reference
keeps flowing and is diverted, and that pull M1's gate and both cascode gates to vss. It also turns
off the PMOS that feeds the cascode dividers. The supply current is then the leakage of the off M1 and M2 stack, 2.6 nA at
ff_hot. The reference current is not part of that figure.

When en rises, the reference charges the mirror node within about 20 ns, and Rb (10 kohm) then
charges Cblk (3 pF) and M1's gate, which sets the wake-up time. The output comes within 1 dB of its
settled amplitude 107 to 174 ns after en crosses vdd/2 (wake bench of ``signoff run
signoff/lna.toml``). These times assume that the reference is present when en rises. A reference
that arrives later starts the same sequence when it arrives.

.. image:: images/wake_envelope.png

Linearity
---------

From ``make linearity`` on the extracted cells, outside CI. IIP3 is taken from two tones 5 MHz
apart at -30 dBm each, and the 1 dB compression point from the gain of a 2.44 GHz tone at input
levels of -40 to 0 dBm. The blocker is a 2.0 GHz tone at the pad beside a -40 dBm tone at
2.44 GHz, and the table gives how far the tone's gain falls.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - IIP3
     - 0.19 dBm
     - -1.84 dBm
     - -2.82 dBm
     - -0.58 dBm
   * - input 1 dB compression point
     - -9.7 dBm
     - -12.6 dBm
     - -13.0 dBm
     - -9.1 dBm
   * - gain loss, blocker at -30 dBm
     - 0.01 dB
     - 0.03 dB
     - 0.04 dB
     - 0.02 dB
   * - gain loss, blocker at -20 dBm
     - 0.14 dB
     - 0.36 dB
     - 0.41 dB
     - 0.15 dB
   * - gain loss, blocker at -15 dBm
     - 0.45 dB
     - 1.39 dB
     - 1.52 dB
     - 0.39 dB
   * - gain loss, blocker at -10 dBm
     - 2.05 dB
     - 3.71 dB
     - 4.07 dB
     - 0.90 dB

The compression point is interpolated linearly in dB between input levels 5 dB apart.

Model
-----

model/lna.va is a linear Verilog-A model of the macro, compiled by OpenVAF (``make build`` writes
build/model/lna.osdi). Its module lna_model has the ports rfin, lg, ls, ld, rfout, iref, vdd and
vss, so a subcircuit named lna around it takes the place of the macro between the inductors. Its
equations are those of the small-signal circuit:

* the clamp network above at 0 V,
* Cblk, its bottom plate, Rb to the mirror node, the wiring at the gate and the gate resistance,
* M1 as Cgs, its couplings to its drain and to ld, gm with the body's transconductance, their
  transcapacitances, gds and a drain noise current 4 k T gamma gm,
* the capacitance at M1's drain against the cascode, which is a current buffer with its own gm,
  transcapacitance, gds, noise and coupling to ld,
* Rd, Cout, Rbl, the wiring at ld and rfout, and Csup with the damping branch beside it, a
  resistor and its noise in series with a capacitor, where the netlist has one.

The model bench (``python3 -m lna.model``) takes the parameters at each corner from the same
extracted cells: the clamp fit, the admittance matrix of the core between g, s, M1's drain, d
and iref at 2.44 GHz with its ports held at the circuit's operating point, the noise currents
of M1 and M2 from a .noise run of the core, and each MIM and res_high_po of spice/lna.spice
measured alone. It then runs the circuit and the
model in benches/fixture.spice and compares S21.

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - S21, circuit
     - 13.89 dB
     - 13.78 dB
     - 14.87 dB
     - 12.19 dB
   * - S21, model
     - 13.88 dB
     - 13.78 dB
     - 14.87 dB
     - 12.17 dB
   * - worst S11 in the band, model
     - -27.4 dB
     - -26.1 dB
     - -23.1 dB
     - -18.2 dB
   * - noise figure, model
     - 2.32 dB
     - 2.93 dB
     - 1.83 dB
     - 2.74 dB
   * - gm of M1
     - 44.4 mS
     - 39.9 mS
     - 49.9 mS
     - 39.4 mS
   * - gamma of M1
     - 1.64
     - 1.79
     - 1.68
     - 1.58
