Design notes
============

These notes keep what the design met on the way to its present state: each failure with its
cause and fix, the bias and its margins, the drawn cells, the power-down budget, the noise
contributions, the corners beyond the sign-off's and the cost of the runs. Every figure names
the command that made it. Figures are from the flat extraction of the whole macro (capacitance
only) unless a paragraph names another netlist.

Bias
----

M1 is 80 fingers of 5 um at L = 0.15 um and MB is 8 of the same fingers, so the mirror is 1:10.
A replica of M2, MBC, sits on MB's drain with its gate at the cascode voltage, so MB's drain
follows M1's at every corner. The iref pin is MB's gate and MBC's drain, one Vgs above vss, and Rb
feeds M1's gate from it. The cascode voltages come from two equal dividers switched from vdd by a
long-channel PMOS. Each is 28 um over 20 um of res_high_po_0p35 down to a replica diode of two
fingers, so the cascode sits one Vgs plus a share of the supply headroom above vss. One divider
drives M2's gate behind Ccas, and the other drives MBC's gate alone, so that the mirror closes
within a few nanoseconds of enable while Ccas still charges.

The core's own bench (``signoff run signoff/lna_core.toml``, benches/bias.sp) reads the core
current and the iref pin's distance below vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - core current
     - iref below vdd
   * - tt
     - 2.980 mA
     - 1.031 V
   * - ss_hot
     - 2.925 mA
     - 0.840 V
   * - ss_cold
     - 2.897 mA
     - 0.784 V
   * - ff_hot
     - 3.221 mA
     - 1.274 V

The current still rises 8% from ss_cold to ff_hot. M2 sees about 1.3 V across it and MBC about
0.5 V, so drain-induced barrier lowering gives M2 the lower threshold, and M1's drain sits 20 to
70 mV above MB's. ``make headroom`` (benches/headroom.sp, on the schematic, whose device names
the margins need) gives the operating point and each device's margin above its saturation
voltage.

.. list-table::
   :header-rows: 1

   * - corner
     - vcas
     - M1 drain
     - MB drain
     - divider current
     - M1 margin
     - MB margin
     - MBC margin
     - M2 margin
   * - tt
     - 1.121 V
     - 0.354 V
     - 0.315 V
     - 39.9 uA
     - 270 mV
     - 229 mV
     - 371 mV
     - 1349 mV
   * - ss_hot
     - 1.041 V
     - 0.259 V
     - 0.236 V
     - 29.2 uA
     - 156 mV
     - 131 mV
     - 444 mV
     - 1243 mV
   * - ss_cold
     - 1.081 V
     - 0.246 V
     - 0.225 V
     - 28.6 uA
     - 173 mV
     - 150 mV
     - 543 mV
     - 1285 mV
   * - ff_hot
     - 1.159 V
     - 0.462 V
     - 0.391 V
     - 53.4 uA
     - 369 mV
     - 296 mV
     - 214 mV
     - 1413 mV

Every margin is above 50 mV. The dividers draw 40 uA at tt, which with the 3.0 mA core and the
reference gives 5.91 mW against the 6 mW budget.

Drawn cells
-----------

The macro and both leaves are drawn by short Magic scripts (layout/) from the kit's generators.
Each passes DRC in Magic and KLayout, LVS, extraction and its LEF check in ``signoff run`` of its
own configuration (signoff/lna_macro.toml, signoff/lna_clamp.toml, signoff/lna_core.toml).

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - extracted wiring
     - arrangement
   * - lna
     - 131.04 um by 454.00 um
     - see below
     - both leaves, Cblk, Rb and Cout with Rd and Rbl along the bottom, Cbias and Ccas above the
       core, the supply band, then Csup (one column of 11 units) and Cdamp (three columns of
       11) above
   * - lna_clamp
     - 17.34 um by 17.39 um
     - 56.5 fF
     - one nfet_01v8 of 20 fingers of 10 um at L = 0.18 um in a p-tap ring, drains on metal2
       and a 6.4 um metal3 bar to the pad landing, a metal4 vss plate over the ring
   * - lna_core
     - 52.12 um by 35.68 um
     - 306.3 fF
     - M1 in two halves of 40 fingers with MB between them and a dummy at each end, M2 and MBC
       above in the same columns, one p-tap ring, switches, replica diode and the PMOS well above,
       resistors in the top right corner

Each layout script also writes its cell's LEF abstract (lef/), which signoff holds to the layout
and to a fresh build. M1's fingers are contacted at both ends of the gate. The extracted core puts
113.5 fF on M1's drain x (35.7 fF of it to d and 34.5 fF to s), 81.2 fF on g, 73.2 fF on s and
75.3 fF on d, summed from build/extracted/lna_core.spice. Most of the coupling on x is in the
generator's own contact stripes.

The macro's own wiring, from its flat extraction less the leaves' own (the model bench's
wiring at tt), is 31.4 fF on lg, 5.6 fF on g, 3.2 fF on ls, 13.4 fF on ld, 3.2 fF on rfout and
1.3 fF on rfin beyond the clamp. Magic also counts each MIM's metal4 top plate over its own
metal3 bottom plate as a coupling of about 5% of the MIM, which the kit's MIM model already
holds: 132.9 fF beside Cblk, 21.4 fF beside Cout, 1.03 pF on vdd beside Csup and 2.80 pF beside
Cdamp. The rows simulate the extraction as it is, so Cout reads 4.8% high in every figure, and
``make match`` designs Lt on that value.

Design failures
---------------

The figures in this table come from the scratch runs that found each failure, which are not
kept, except where a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - failure
     - cause
     - fix
   * - mirror ratio 11% high
     - With 8 MB fingers M1 carried 3.36 mA (6.58 mW) at tt, because M1's drain at 0.95 V
       against MB's 0.74 V adds about 11% through drain-induced barrier lowering.
     - MB has 9 fingers, which gives 3.03 mA at tt.
   * - slow cascode gate
     - A 1 um vcas PMOS took 150 ns to charge Ccas after enable, which held the gain back.
     - The PMOS is 4 um at L = 0.5 um and charges Ccas within 39 to 67 ns.
   * - bias sag at wake-up
     - A 1 um NMOS switch between iref and bias dropped 70 mV under Rb's charging current (wake
       411 ns at ss_hot). At 10 um it had no overdrive left at ss_cold (291 ns).
     - MB's diode moved onto the bias node, and the reference crosses a PMOS-led pass gate.
       Wake-up is 103 to 181 ns at every corner.
   * - junction perimeters of M1, M2 and MB
     - The perimeters were first given without the gate-side edge, which the kit's models
       (permod = 1) count in pd and ps.
     - pd and ps are 2 (W + diffusion length), and half of that for the shared M1 and M2 drain.
   * - transient gain 0.15 dB below S21
     - At 20 ps the trapezoidal rule moves a 2.44 GHz tone up by about 0.8% in frequency, off
       the peak of the tank.
     - The tran bench steps at 10 ps. The wake bench keeps 20 ps, because its figure is
       relative to its own settled amplitude.
   * - IIP3 moving 5 dB with the step
     - The third-order products sit about 60 dB below the tones, inside ngspice's default
       Newton tolerance.
     - The iip3 bench sets reltol = 1e-6, vntol = 1e-10 and abstol = 1e-16 at a fixed 10 ps
       step, within 0.05 dB of a 2.5 ps run.
   * - clamp overlap absorbed into the junction
     - The kit places the drain diffusion resistance (6.3 ohm a finger) ahead of both the
       overlap and the junction. Without it the fit moved 17 fF of Cov into Cj.
     - The fitted network has a drain resistance (clamp.rdrain_ohm).
   * - clamp capacitance jumping at 0 V
     - At exactly 0 V nfet_01v8 picks source and drain from the sign of a round-off voltage, and
       its charge partition then moves the pad capacitance by 1 to 24 fF.
     - The clamp is swept at +1 mV and -1 mV, and 0 V is their mean. The sp bench still holds
       rfin at 0 V, so its S11 minimum can move by up to 8 MHz at ff_hot (clamp.s11_split_mhz).
   * - planted faults not caught
     - The wake script first exited with an error for an amplifier that never woke, and
       signoff counts a failed script as a crash, not as a caught fault. The iref diverter
       driven by en is not seen by the power-down row, because the undiverted reference flows
       through the pass PMOS into the bias pull-down and moves the supply current only from
       0.002 uA to -0.134 uA.
     - The wake script now reports the time from enable to the end of the run, a lower bound
       above the 500 ns limit, for an output that has not settled. The diverter fault stays
       listed as a miss of pd_current in signoff/pending, and a second entry shows that the same
       patch fails function_tt at -54 dB.
   * - core current following the corners
     - With MB as a diode the core drew 2.69 mA at ss_cold and 4.26 mA at ff_hot for the same
       reference (schematic), because M1's drain followed the cascode while MB's sat at its own
       Vgs, and drain-induced barrier lowering at L = 0.15 um moved the ratio.
     - A wide-swing cascode mirror with a replica of M2 on MB's drain. The core draws 2.90 to
       3.22 mA (row core_current).
   * - reference driven above the supply at wake-up
     - With MBC's gate on vcas, Ccas (2 pF) held it low for about 40 ns after enable. The
       reference found no path, drove iref to 2.5 to 3.0 V at ss_cold and overcharged M1's gate,
       and the wake bench read 699.5 ns, a run that never settled.
     - MBC's gate has a divider of its own without Ccas, so the mirror closes within a few ns.
       A small resistor from that divider to vcas was tried first and did not isolate it.
   * - pass switch below threshold
     - An NMOS switch between iref and the bias node sat at 0.83 V with its gate at 1.62 V at
       ss_cold. The body effect left it in weak inversion, it dropped 24 mV for under 1 uA, and
       M1's gate crept for hundreds of ns.
     - Rb is fed from iref directly. The bias port and its switch are gone, and the diverter
       alone pulls iref down in power-down.
   * - match moved by the extraction
     - The match designed on the schematic gave -14.2 dB of S11 at tt with the extracted core,
       because the drawn core adds about 80 fF at g and 110 fF at M1's drain.
     - The match is designed on the extracted cells (``make match``): Lg 7.737 nH, Ls 0.855 nH,
       Lt 6.047 nH, and -28.0 dB at tt.
   * - planted diverter fault no longer reaching the simulation
     - Once the core was drawn its rows simulate the extracted layout, so a patch of the
       core's schematic alone changed nothing that was simulated.
     - The patch changes the layout script as well, as a designer who drew the slip would, and
       function_tt reads -28.7 dB at tt with it.
   * - negative cascode coupling in the model
     - The model first read the capacitance between M1's drain and d from Y(d, x), and got
       -35.7 fF at tt. M2's transconductance lags by under a degree, and that phase puts a
       susceptance into Y(d, x) larger than the coupling itself.
     - The coupling is read from Y(x, d), which holds no controlled source (lna/model.py).
   * - core supply pins buried in the LEF blockage
     - vdd and vss were point labels on the rings' contact strips, so Magic wrote them as
       0.17 um strips inside the metal1 obstruction.
     - Both are labelled over whole metal1 straps, which the LEF now keeps clear.
   * - noise groups lost on the extracted core
     - The extraction renumbers the devices, so M1, M2 and MB were no longer found by name and
       their noise was counted as switches.
     - The noise script groups the core's devices by the nets they touch (measure.core_roles).
   * - model 0.30 to 0.38 dB high
     - The core's admittance bench held M1's source at 0 V, where the circuit lifts it by about
       4 mV through Ls's loss, and the model dropped the phase of gm1 and gm2 (section Model).
     - The core's bench sits at the macro's own operating point, and M1 and M2 carry
       transcapacitances. The model now reads 0.005 to 0.031 dB from the extracted macro.
   * - undamped supply resonance
     - The testbench's 1 nH supply lead and Csup resonated at 1.1 GHz with a Q near 25, so a
       board-supply ripple reached vdd 28.1 dB larger and rfout at +13.3 dB (supply bench on the
       schematic at tt). A damping capacitor of twice Csup (22 units) behind 6.0 to 8.9 ohm still
       peaked at 5.5 to 6.7 dB over tt, ss_cold and ff_hot.
     - A damping branch of 7.5 ohm of res_generic_po and 33 units of MIM (59.4 pF) across
       Csup, 4.0 to 4.6 dB on the extracted macro.
   * - MIM columns open in LVS
     - In a column of cap_mim_m3_1 units the generator joins the top plates only through a narrow
       metal4 strip at their middle, so a line that met a column's end elsewhere was open.
     - Every line to a top plate in layout/lna.tcl runs on into the plate itself, and the
       columns of an array each get their own line.
   * - noise groups lost on the flat macro
     - The noise script looked for the core's subcircuit, which the flat extraction of the macro
       no longer has, so the noise bench failed.
     - The macro's devices are grouped by the nets they touch, the core's inner nets named
       xcore_NET in the flat netlist (measure.macro_roles).
   * - planted diverter slip shorting en to iref
     - Drawn on metal4 inside the core, the slip's line crossed the macro's metal4 iref line
       above the core, so the faulted macro could not be extracted and the fault counted as not
       caught.
     - The slip is drawn on metal3 inside the core, clear of the macro's wiring, and function_tt
       reads -28.9 dB at tt with it.
   * - cascode gate far from an AC ground
     - With 2 pF of Ccas, 33 ohm at 2.44 GHz, the cascode's gate swung with the signal. An ideal
       ground in its place raised S21 by 1.0 dB at every corner, and ff_hot read 12.68 dB against
       the 13 dB target.
     - Ccas is four units of 22.67 um by 27.6 um (5.0 pF), which fills the space beside Cbias.
       S21 rose by 0.6 dB at every corner after the match was redone, and wake-up at ss_hot went
       from 169 to 223 ns.
   * - planted Lg and Ls exchange no longer caught by the model row
     - Once the core's bench followed the circuit's bias, the model followed the circuit through
       the exchange, 0.03 to 0.22 dB apart over the corners.
     - The entry stays as a listed miss (signoff/pending). A slip in the model's own equations,
       Cblk and Cout exchanged, is caught by model_s21 instead.
   * - low-power search moving S11 from deck to deck
     - With the pad at exactly 0 V the clamp's source and drain follow the sign of a
       rounding-level voltage, and gmin stepping in a deck of several fixture copies could flip
       it, so S11 moved by up to 0.34 dB between decks with the same circuit.
     - The low-power bench holds its pads at +1 uV, so every copy sits on the same side. Its
       300 uA figures then differ from the sp bench's at 0 V by up to 0.34 dB of S11 at tt.
   * - foot switch of a switched divider barely conducting
     - The first switched dividers had their foot switch between the lower resistor and a
       replica diode shared with vcas's divider. Its source sat near 0.73 V and its gate at
       1.62 V, so with the body effect it dropped 0.52 V at ss_cold, vcas read 1.366 V against
       MBC's 1.077 V and M1 carried 3.46 mA (schematic op at ss_cold).
     - Every divider has a diode of its own, and each switch sits under its diode with its
       source on vss. MBC's and vcas's dividers carry always-on dummies of those switches, so
       vcas, vcash, vcasl and MBC's gate agree within 2 mV at every corner.
   * - shared diode at three times the current density
     - With the vcas and switched dividers on one diode of three fingers, vcas sat 33 mV above
       MBC's gate at tt, which moves the mirror ratio.
     - One diode a divider, each at 20 uA a finger as before the step.
   * - make-before-break release too early
     - A slow inverter of 16 um2 of MOS capacitance released the outgoing gate 36 to 58 ns after
       the gain pin's edge, while the incoming vcash had reached only 56 to 69% of its level, and
       M1's drain fell from 0.254 to 0.177 V at ss_cold (schematic transient).
     - The MOS capacitor is 8 by 4 um. The release comes 64 to 102 ns after the edge, with vcash
       at 82 to 92% of its level, and M1's drain stays at 0.186 V or more at ss_cold.
   * - low-gain noise read from the wrong plot
     - ngspice numbers its plots across the analyses of a run, so in a deck that runs sp before
       .noise the noise spectrum was not noise1.
     - The modes bench selects the plot before the integrated noise (setplot previous) and its
       post script checks the frequency and the sign of what it reads.
   * - low-gain compression above its row at the slow corners
     - At -10 dBm M1's current swings from 0 to 13.9 mA on its 2.85 mA bias at ss_cold, so M1
       itself compresses: 1.32 dB at ss_cold and 1.17 dB at ss_hot against 0.73 dB at tt
       (compression_low bench on the schematic). High gain loses 1.3 to 1.5 dB there too.
     - Not mended. Raising every cascode gate by about 60 mV gave 1.20 dB at ss_cold, and three
       times the MIM on vcasl 1.34 dB. The input device, its bias and the match stay as they
       are in both modes, so the row stays open (signoff/pending).

The pd bench lists ipd_ua in ``as_printed``, because at tt its figure (0.0002 uA) and at several
crossing corners figures under about 2 nA look to signoff like values without their unit prefix.
A negative reading would then meet the max row, so the post script refuses one.
Power-down budget
-----------------

From ``make pd-budget`` (benches/pd_budget.sp at ff_hot on the schematic, whose device names the
operating-point currents need, in the conditions of the pd bench). The deck fails when the listed
devices differ from the supply current by more than 2%.

.. list-table::
   :header-rows: 1

   * - device
     - current at ff_hot
   * - M1 and M2 stack, off, through ld
     - 2.379 nA
   * - M2 drain junction at ld
     - 0.225 nA
   * - inverter PMOS, on, feeding the off NMOS
     - 0.015 nA
   * - divider PMOS, off
     - 0.004 nA
   * - total from the supply
     - 2.624 nA

The NMOS pull-downs, the dividers, Rd and the MIM decoupling see no voltage in power-down or
carry no DC current. The pd bench on the extracted macro reads 0.0026 uA, a thousandth of the
2 uA limit.

Noise contributions
-------------------

From the noise bench in ``signoff run signoff/lna.toml`` on the extracted macro, as shares of the
noise factor less one. The source's own noise is taken at 290 K.

.. list-table::
   :header-rows: 1

   * - contributor
     - tt
     - ss_hot
   * - M1
     - 0.237
     - 0.331
   * - Lg loss
     - 0.270
     - 0.326
   * - M2
     - 0.090
     - 0.168
   * - Rb
     - 0.027
     - 0.029
   * - Lt loss
     - 0.015
     - 0.022
   * - Ls loss
     - 0.015
     - 0.018
   * - Rd
     - 0.011
     - 0.013
   * - Rdamp
     - 0.002
     - 0.002
   * - Rbl, clamp, dividers, mirror and switches
     - 0.001
     - 0.002
   * - total (F - 1)
     - 0.669 (NF 2.22 dB)
     - 0.912 (NF 2.82 dB)

M1 and M2 carry more than on the schematic (0.179 and 0.064 at tt), because the extracted
capacitance at g and at M1's drain lowers M1's effective fT. M1's gate resistance is in neither
the kit's model nor the extraction. A schematic run of the noise bench with a 1.67 ohm resistor in
series with M1's gate gives it a share of 0.036 at tt and 0.043 at ss_hot, 0.096 and 0.101 dB of
noise figure.

Match
-----

``make match`` designs the input and the tank at tt on the extracted macro and its leaves, and
then centres them over the four corners. The match builds its decks from flattened copies of
benches/fixture.spice, so the supply lead, reference, enable drive and pads are the testbenches'
own. At tt it first solves Lt for the tank's resonance and Lg and Ls for S11 = 0, twice over. It
then tries Lt from 0.96 to 1.24 times that value in steps of 2%, and keeps the one whose worst
corner has the most margin of S21 over its 10 dB row and of S22 under its -10 dB target. Last it
tries Lg from 0.96 to 1.04 times its value in steps of 1% and keeps the one whose worst corner has
the most margin of S11 under -15 dB.

.. list-table::
   :header-rows: 1

   * - item
     - designed at tt
     - centred
   * - Lg
     - 8.014 nH
     - 8.094 nH
   * - Ls
     - 0.877 nH
     - 0.877 nH
   * - Lt
     - 6.024 nH
     - 6.385 nH

Lt comes out 6% above its tt resonance, because ff_hot's low capacitance corner puts its tank
near 2.6 GHz at the tt value. Ls is more than twice the plan's 0.35 nH, because M1's fT at this
bias with the drawn gate and drain wiring is near 6 GHz, not 15 GHz. The shunt at rfin is 297 fF
(the fitted clamp at 197 fF and the 100 fF pad). The corners' figures in the match's own run are
those of the sp bench within 0.05 dB.

Model
-----

model/lna.va replaces the macro between the testbench's inductors, so the model and the circuit
share Lg, Ls and Lt with their Q-of-10 losses, the pads and the supply lead. The model bench
reads the core's elements from its admittance matrix between g, s, M1's drain x, d and iref at
2.44 GHz. x is made a port by a copy of the extracted core's subcircuit with x added to its
ports, so each element of M1 and M2 falls into one entry of the matrix. vcas with Ccas lies
inside the matrix, so the cascode gate's own impedance and M2's couplings to it are held there.

The core's bench holds g, s, d, iref and vdd at the voltages that an operating point of the whole
circuit in the fixture gives them. Ls's series resistance of 1.31 ohm carries M1's current, so
M1's source sits about 4 mV above ground and M1 runs some 6% below the mirror's ratio. Each port
is driven through 1 mF, since the round-off of a 1 F drive leaves about 25 uS on each port's own
admittance.

M1 and M2 each carry a transcapacitance beside their transconductance. The channel charge lags
the gate, so Y(x, g), Y(x, s) and Y(d, x) hold susceptance beyond the couplings that the reverse
entries show. c_m1 (83 to 96 fF over the corners) and c_m2 (72 to 95 fF) amount to a delay of
about 2 ps in gm1 and gm2, and c_mb1 is the same lag in M1's body transconductance. The elements
read back the matrix that they came from within 0.16 to 0.34% of its largest entry
(core_reading_error_pct).

The model's table of passives (PASSIVES in lna/model.py) follows the drawn macro's netlist, in
which Cblk and Rb meet at the core's g pin and a damping branch of res_generic_po and MIM lies
across Csup. The model carries that branch as r_damp with its thermal noise in series with
c_damp. It has no gate resistance, since the extraction has none either.

The drawn macro's own wiring comes from its flat extraction pair by pair: the capacitance between
two nets less what a leaf's own extraction holds between the ports those nets reach
(macro_wiring). The core alone holds 81.2 fF on g, 73.2 fF on s and 75.3 fF on d, and the clamp
56.5 fF on its pad, so a flat total taken whole would count these twice. A coupling between two
nets that the model has, such as the 132.9 fF beside Cblk between g and lg, stays a coupling in
parallel with that element, because lumped to ground it would load M1's gate and cost 1.6 dB of
S21. Couplings to vss, vdd and the bias nets go to ground. The bench stops on a wiring below zero,
which is how a leaf counted twice shows, and on a coupling of 1 fF or more between two RF nets
for which the model has no element.

gamma reads 1.57 to 1.79 for M1 and 1.15 to 1.34 for M2, from their noise currents into x in a
.noise run of the core. From the model bench and the noise bench of ``signoff run
signoff/lna.toml``, on the extracted macro:

.. list-table::
   :header-rows: 1

   * - corner
     - S21, circuit
     - S21, model
     - NF, circuit
     - NF, model
   * - tt
     - 14.487 dB
     - 14.471 dB
     - 2.224 dB
     - 2.223 dB
   * - ss_hot
     - 14.053 dB
     - 14.048 dB
     - 2.815 dB
     - 2.808 dB
   * - ss_cold
     - 15.149 dB
     - 15.141 dB
     - 1.759 dB
     - 1.755 dB
   * - ff_hot
     - 13.319 dB
     - 13.288 dB
     - 2.622 dB
     - 2.618 dB

Before the macro was drawn, the model read S21 0.30 to 0.38 dB high at every corner on the
extracted leaves. Each idealisation of the model was put into that circuit one at a time, in the
fixture, and S21 at 2.44 GHz compared with the circuit's. The exact admittance matrix in place of the core gives the circuit's S21
within 0.0001 dB, so nothing outside the matrix's five ports is lost.

.. list-table::
   :header-rows: 1

   * - change to the circuit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - core held with its source at 0 V and its drain at vdd
     - +0.258 dB
     - +0.257 dB
     - +0.258 dB
     - +0.235 dB
   * - core's matrix measured through 1 F drives
     - -0.014 dB
     - -0.013 dB
     - -0.014 dB
     - +0.008 dB
   * - core's matrix as read without transcapacitances
     - +0.110 dB
     - +0.134 dB
     - +0.138 dB
     - +0.069 dB
   * - core's matrix as read with them
     - -0.002 dB
     - +0.004 dB
     - +0.001 dB
     - -0.011 dB
   * - clamp as its fitted network at 0 V
     - 0.000 dB
     - +0.001 dB
     - 0.000 dB
     - 0.000 dB
   * - kit MIMs and resistors as ideal elements of their centre values
     - -0.001 dB
     - +0.002 dB
     - +0.001 dB
     - -0.003 dB
   * - core's vdd on an ideal supply
     - 0.000 dB
     - +0.001 dB
     - 0.000 dB
     - 0.000 dB
   * - Ccas as an ideal ground, for scale
     - +1.051 dB
     - +0.989 dB
     - +1.008 dB
     - +1.035 dB

The first three rows were the offset. The source at 0 V gave M1 6% more current than it has in
the circuit, and the model dropped the phase of gm1 and gm2. Of the first row, the drain at vdd
alone accounts for 0.008 to 0.014 dB. The last row is not an error of the model, whose matrix
holds Ccas, but it shows that the cascode gate was far from an AC ground at 2.44 GHz, which is
why Ccas was then enlarged to 5.0 pF.

With Lg and Ls exchanged in the match file, the source inductor's 11.8 ohm takes about a third
of M1's current. The model bench used to catch that slip only because its core stayed at the
designed bias. It now follows the circuit within 0.03 to 0.22 dB on the extracted macro, so the
entry lg_ls_exchanged_model stays as a listed miss and the slip is caught by the s11 row.
model_s21 catches a slip in the model itself instead: Cblk and Cout exchanged in its equations
put its S21 about 6 dB below the circuit's.

Crossings
---------

``make crossings`` runs sp, tran, pd, the core's bias bench and the supply bench once on the
extracted macro at seven corners beyond the sign-off's four, and sp with 50 fF and 200 fF pads at
tt (crossings/). It took 297 s and exited 0, and no row is missed there. The pd bench lists its
figure as printed, so power-down currents under 2 nA are read at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - S21
     - worst S11
     - mu
     - transient gain
     - power
     - power-down
     - core current
     - iref below vdd
     - supply to vdd
   * - ff, 1.98 V, -40 C, low res and cap
     - 14.97 dB
     - -22.83 dB
     - 1.019
     - 14.97 dB
     - 6.82 mW
     - 0.17 nA
     - 3.145 mA
     - 1.245 V
     - 4.29 dB
   * - ff, 1.62 V, 85 C, low res and cap
     - 12.88 dB
     - -21.81 dB
     - 1.024
     - 12.88 dB
     - 5.59 mW
     - 2.75 nA
     - 3.150 mA
     - 0.895 V
     - 4.11 dB
   * - ss, 1.62 V, 85 C, low res and cap
     - 13.46 dB
     - -25.40 dB
     - 1.021
     - 13.46 dB
     - 5.23 mW
     - 1.62 nA
     - 2.927 mA
     - 0.840 V
     - 4.12 dB
   * - ff, 1.98 V, 85 C, high res and cap
     - 14.12 dB
     - -23.61 dB
     - 1.014
     - 14.10 dB
     - 6.97 mW
     - 2.45 nA
     - 3.201 mA
     - 1.274 V
     - 4.54 dB
   * - sf, 1.8 V, 27 C
     - 14.61 dB
     - -24.43 dB
     - 1.016
     - 14.61 dB
     - 5.91 mW
     - 0.28 nA
     - 2.987 mA
     - 1.072 V
     - 4.03 dB
   * - fs, 1.8 V, 27 C
     - 14.31 dB
     - -25.53 dB
     - 1.019
     - 14.30 dB
     - 5.88 mW
     - 0.17 nA
     - 2.973 mA
     - 0.990 V
     - 4.04 dB
   * - ss, 1.98 V, -40 C, high res and cap
     - 15.38 dB
     - -22.81 dB
     - 1.014
     - 15.36 dB
     - 6.35 mW
     - 0.16 nA
     - 2.917 mA
     - 1.151 V
     - 4.21 dB
   * - tt, 50 fF pads
     - 14.48 dB
     - -23.43 dB
     - 1.024
     -
     -
     -
     -
     -
     -
   * - tt, 200 fF pads
     - 14.48 dB
     - -25.16 dB
     - 1.011
     -
     -
     -
     -
     -
     -

The lowest gain, at ff with 1.62 V and 85 C, is 2.9 dB above the row, and the least mu, 1.011
with 200 fF pads, sits at the 20 GHz edge like the sign-off corners'.

Run time
--------

Each run below was timed with ``/usr/bin/time`` around ``signoff sim`` on the extracted macro at
tt, one thread, post script included, while ``make linearity`` ran beside it. The whole
``signoff run signoff/lna.toml`` took 209 s of wall time and 525 s of CPU on 8 cores, of which
the spec check took 46 s and the faults 161 s. signoff/lna_macro.toml took 30 s, 25 s of it in
DRC, and signoff/lna_clamp.toml and signoff/lna_core.toml took 5.4 s and 7.6 s. ``make build``
spends about 50 s in the match, whose corner sweeps run the four corners at once. The whole of
.ci/run, in a fresh clone with an empty HOME and ../shared beside it, took 5 min 59 s of wall time
and 15 min 55 s of CPU on 8 cores, with the low-power bench and the runner's tests.

.. list-table::
   :header-rows: 1

   * - run
     - wall time a corner
   * - sp
     - 5.4 s
   * - noise
     - 5.2 s
   * - tran
     - 9.8 s
   * - pd
     - 6.6 s
   * - wake
     - 40.8 s
   * - iip3
     - 27.8 s
   * - model
     - 11.7 s
   * - supply (lna_macro)
     - 4.5 s
   * - bias (lna_core)
     - 2.9 s
   * - clamp (lna_clamp)
     - 2.9 s
   * - low_power (lna_macro)
     - 9.6 to 14.5 s
   * - ``make crossings``, all corners
     - 297 s
   * - ``make linearity``, four corners at once
     - 594 s, of which overload 109 s

The flat macro simulates about as fast as the two extracted leaves did, because the MIMs and
resistors add few nodes beside the core's 180 finger instances.
