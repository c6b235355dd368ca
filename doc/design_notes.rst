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
A replica of the cascode, MBC, sits on MB's drain with its gate at the cascode level, so MB's drain
follows M1's at every corner. The iref pin is MB's gate and MBC's drain, one Vgs above vss, and Rb
feeds M1's gate from it.

The cascode is split into M2a (20 fingers, gate vcas) and M2b (60 fingers, gate vcash), both from
M1's drain x to ld, and a dump cascode M3 of 60 fingers (gate vcasl) runs from x to vdd. M2a is
on whenever en is high. In high gain vcash is at the cascode level and vcasl at vss, and in low
gain the other way round, so M1 sees 80 fingers of cascode in either mode and its operating
point and the input match stay. In low gain 20 of the 80 fingers pass M1's signal current to ld
and the rest dump it into vdd, a step of 20 log10(80 / 20) = 12.0 dB set by identical fingers.

Each of vcas, vcash, vcasl and MBC's gate has a divider of its own of res_high_po_0p35 from vdd
down to a replica diode at 20 uA a finger, so each cascode gate sits one Vgs plus a share of the
supply headroom above vss. The dividers of vcas and MBC's gate are 28 um over 20 um down to a
one-finger diode, and one long-channel PMOS head (4 um at L = 0.5 um) switches both from vdd. The
switched dividers of vcash and vcasl each have a head of their own of the same size, 13.85 um over
9.75 um of resistor and a two-finger diode. That is half the resistance at the same level, with the
lengths set so that each resistor's 590 ohm of contact heads keeps the ratio, and gives a time
constant near 30 ns on the gate's MIM. Each switched divider has its foot switch under its diode,
where the switch's gate sees the whole supply, and opens at both ends when it is off, because a
foot left on would draw from the diode and lower the gate. The dividers of vcas and MBC's gate
carry always-on dummies of those foot switches, so all four levels match. MBC's gate has no MIM, so
the mirror closes within a few nanoseconds of enable while the cascode gates still charge.

A gain decode of static CMOS gates selects the switched divider, with long-channel PMOS as in the
enable inverter. With en low every cascode gate is pulled to vss and every divider is off,
whatever the gain pin says. A mode change turns the incoming divider on at once and releases the
outgoing one only once the incoming gate is up (make before break). The release comes through a
slow inverter into an 8 by 4 um MOS capacitor, 64 to 102 ns after the gain pin's edge on the
schematic. In steady low gain two PMOS tie vcasl to vcas, so the mismatch of the two dividers no
longer sets the split between M2a and M3. The tie is open while both dividers are on, because it
would otherwise share a charged gate with a discharged one. Over 30 mismatch samples at tt on the
schematic the tie took the step's sigma from 0.544 dB to 0.164 dB. Of the two other cures tried
there, diodes of four times the area gave 0.476 dB and resistors of four times the area 0.363 dB.

Each cascode gate has a MIM of its own, because a switch between a gate and a shared capacitor
would leave that cascode with a resistive gate. Ccas is one unit of 22.67 um by 27.6 um on vcas,
and Ccash three such units on vcash, so M2a and M2b keep the capacitance per finger that Ccas gave
the whole cascode before the gain step. Ccasl is one unit of 30 um on vcasl, the one that fits
above Cblk, since M3 only dumps into vdd.

The core's own bench (``signoff run signoff/lna_core.toml``, benches/bias.sp) reads the core
current and the iref pin's distance below vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - core current
     - iref below vdd
   * - tt
     - 2.979 mA
     - 1.032 V
   * - ss_hot
     - 2.921 mA
     - 0.841 V
   * - ss_cold
     - 2.894 mA
     - 0.784 V
   * - ff_hot
     - 3.221 mA
     - 1.275 V

The current still rises 11% from ss_cold to ff_hot. The cascodes see 1.3 to 1.5 V across them and
MBC about 0.5 V, so drain-induced barrier lowering gives the cascodes the lower threshold, and
M1's drain sits 20 to 70 mV above MB's. ``make headroom`` (benches/headroom.sp, on the schematic,
whose device names the margins need) gives the operating point in both gain modes. The switched
gate that is on, vcash in high gain or vcasl in low gain, reads the same in either mode, within
0.2 mV of vcas. The switched divider that is on draws the same current in either mode.

.. list-table::
   :header-rows: 1

   * - corner
     - vcas
     - vcash or vcasl
     - M1 drain, high gain
     - M1 drain, low gain
     - MB drain
     - vcas and MBC dividers
     - switched divider
   * - tt
     - 1.1266 V
     - 1.1266 V
     - 0.359 V
     - 0.360 V
     - 0.319 V
     - 39.6 uA
     - 38.8 uA
   * - ss_hot
     - 1.0466 V
     - 1.0465 V
     - 0.264 V
     - 0.264 V
     - 0.241 V
     - 28.9 uA
     - 28.4 uA
   * - ss_cold
     - 1.0853 V
     - 1.0855 V
     - 0.250 V
     - 0.250 V
     - 0.228 V
     - 28.4 uA
     - 27.8 uA
   * - ff_hot
     - 1.1657 V
     - 1.1656 V
     - 0.468 V
     - 0.469 V
     - 0.396 V
     - 52.9 uA
     - 52.0 uA

The same run gives each device's margin above its saturation voltage, MB's and MBC's in high
gain alone, since the mode leaves the mirror as it is.

.. list-table::
   :header-rows: 1

   * - corner
     - M1, high gain
     - M1, low gain
     - M2a and M2b, high gain
     - M2a, low gain
     - M3, low gain
     - MB
     - MBC
   * - tt
     - 275 mV
     - 275 mV
     - 1344 mV
     - 1364 mV
     - 1371 mV
     - 233 mV
     - 366 mV
   * - ss_hot
     - 161 mV
     - 161 mV
     - 1237 mV
     - 1258 mV
     - 1264 mV
     - 136 mV
     - 439 mV
   * - ss_cold
     - 177 mV
     - 177 mV
     - 1280 mV
     - 1301 mV
     - 1307 mV
     - 153 mV
     - 540 mV
   * - ff_hot
     - 375 mV
     - 376 mV
     - 1406 mV
     - 1428 mV
     - 1436 mV
     - 301 mV
     - 208 mV

Every margin is above 50 mV, the least being MB's 136 mV at ss_hot. In low gain M3 carries 2.21 mA
of M1's 2.95 mA at tt, three quarters. At tt the dividers draw 78 uA, 39.6 uA through the head of
vcas's and MBC's dividers and 38.8 uA through the switched divider that is on. With the core and
the 300 uA reference that gives 5.99 mW against the 6 mW budget (power row of ``signoff run
signoff/lna.toml``, in high gain). Low gain draws the same within a few uA, since M1's current
moves by 2 uA and the two switched dividers draw alike.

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
     - 131.04 um by 480.365 um
     - see below
     - both leaves, Cblk, Rb and Cout with Rd and Rbl along the bottom, Cbias with Ccas and Ccash
       (two columns of two units) above the core, Ccasl above Cblk, the supply band, then Csup
       (one column of 11 units) and Cdamp (three columns of 11) above
   * - lna_clamp
     - 17.34 um by 17.39 um
     - 56.5 fF
     - one nfet_01v8 of 20 fingers of 10 um at L = 0.18 um in a p-tap ring, drains on metal2
       and a 6.4 um metal3 bar to the pad landing, a metal4 vss plate over the ring
   * - lna_core
     - 52.175 um by 62.065 um
     - 543.3 fF
     - M1 in two halves of 40 fingers with MB between them and a dummy at each end, M3 in two
       groups of 30 fingers above, then the cascode row with MBC above MB, all in the same
       columns in one p-tap ring, then the switches, replica diodes and enable inverter, the
       dividers' resistors in four rows on the right, the gain decode at the top left and the
       switched dividers' heads, diodes and feet with the low-gain tie at the top right

The gain step made the core 62.065 um tall, from 35.73 um, and the macro 480.365 um tall, from
454.00 um. Each half of the cascode row runs M2b, M2a, M2b, M2a and M2b in groups of 5, 5, 20, 5
and 5 fingers, so that M2a's 20 fingers see the gradients that M2b's 60 see. M3's row lies between
M1's and the cascode's, so that x runs straight up each shared stripe from M1 through M3 into the
cascode. The macro's ten pins are on metal4 at its edges, with gain at the bottom edge beside en.

Each layout script also writes its cell's LEF abstract (lef/), which signoff holds to the layout
and to a fresh build. M1's fingers are contacted at both ends of the gate. The extracted core puts
153.6 fF on M1's drain x, against 113.5 fF before the gain step, of which 34.4 fF is to d, 34.4 fF
to s and 34.4 fF to vdd through M3's drain stripes. It puts 79.5 fF on g, 73.2 fF on s and 77.0 fF
on d, summed from build/extracted/lna_core.spice. The flat macro holds 155.3 fF on x. Most of the
coupling on x is in the generator's own contact stripes, and most of what the gain step added is
the coupling to M3's vdd stripes beside them.

The macro's own wiring, from its flat extraction less the leaves' own (the model bench's
wiring at tt), is 33.1 fF on lg, 7.2 fF on g, 3.9 fF on ls, 15.8 fF on ld, 3.8 fF on rfout and
1.3 fF on rfin beyond the clamp. Magic also counts each MIM's metal4 top plate over its own
metal3 bottom plate as a coupling of about 5% of the MIM, which the kit's MIM model already
holds. That is 133.2 fF beside Cblk, 20.3 fF beside Cout, 1.09 pF on vdd beside Csup and 2.80 pF
beside Cdamp. The rows simulate the extraction as it is, so Cout reads 4.5% high in every figure,
and ``make match`` designs Lt on that value.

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
   * - low-gain compression above its row at ss_cold
     - At -10 dBm M1's current swings from 0 to 13.9 mA on its 2.85 mA bias at ss_cold, so M1
       itself compresses. The compression_low bench of ``signoff run signoff/lna_modes.toml``
       reads 1.19 dB at ss_cold, 0.99 dB at ss_hot, 0.69 dB at ff_hot and 0.58 dB at tt. The
       low-gain curve of ``make linearity`` puts the input 1 dB compression point at -11.4 dBm
       at ss_cold, -10.0 dBm at ss_hot and -7.9 dBm at tt. High gain loses 1.41 dB at ss_cold
       and 1.17 dB at ss_hot at -10 dBm too.
     - Not mended. On the schematic at ss_cold, raising every cascode gate by about 60 mV took
       it only from 1.32 dB to 1.20 dB, and three times the MIM on vcasl gave 1.34 dB. The input
       device, its bias and the match stay as they are in both modes, so the row stays open
       (signoff/pending).
   * - match out of memory
     - Once the macro grew, each corner's sweep of Lt ran its 15 pairs of Lg and Lt as one
       deck of 30 macro copies, about 6 GB, and the four corners' decks at once ran out of
       memory.
     - The sweeps run decks of three pairs each (lna/match.py), as many at a time as there are
       cores, and ``make match`` takes 55 s.
   * - gain step spread over mismatch
     - The first drawn version read 11.80 to 14.13 dB over the 30 mismatch samples at tt, one
       sample above the 14 dB limit. The split between M2a and M3 followed the difference
       between vcas and vcasl, each from a divider of its own, and on the schematic the step's
       sigma was 0.544 dB.
     - In steady low gain two PMOS tie vcasl to vcas, which took the sigma to 0.164 dB on the
       schematic. The drawn macro reads 12.32 to 12.99 dB (row gain_step_mismatch).

The pd bench lists ipd_ua, ipd_high_ua and ipd_low_ua in ``as_printed``, because at tt its figure
(0.0002 uA) and at several crossing corners figures under about 2 nA look to signoff like values
without their unit prefix. A negative reading would then meet the max row, so the post script
refuses one.

Power-down budget
-----------------

From ``make pd-budget`` (benches/pd_budget.sp at ff_hot on the schematic, whose device names the
operating-point currents need, in the conditions of the pd bench), with the gain pin high and then
low. The deck fails when the listed devices differ from the supply current by more than 2%.

.. list-table::
   :header-rows: 1

   * - device
     - gain high
     - gain low
   * - M1 with M2a and M2b, off, through ld
     - 1.520 nA
     - 1.520 nA
   * - M2a and M2b drain junctions at ld
     - 0.225 nA
     - 0.225 nA
   * - M1 with M3, off, from vdd
     - 1.140 nA
     - 1.140 nA
   * - M3 drain junction at vdd
     - 0.170 nA
     - 0.170 nA
   * - gain decode PMOS
     - 0.051 nA
     - 0.063 nA
   * - enable inverter PMOS, on, feeding the off NMOS
     - 0.019 nA
     - 0.019 nA
   * - divider heads, off
     - 0.013 nA
     - 0.013 nA
   * - total from the supply
     - 3.155 nA
     - 3.167 nA

The off stack leaks from vdd through M3 as well as from ld through the cascode, and the gain
decode's PMOS are the only devices that the gain pin moves. The NMOS pull-downs, the dividers, the
low-gain tie, Rd and the MIM decoupling see no voltage in power-down or carry no DC current. The
pd bench on the extracted macro reads 0.0032 uA at either gain level, far inside the 2 uA limit.

Noise contributions
-------------------

From the noise bench in ``signoff run signoff/lna.toml`` on the extracted macro in high gain, as
shares of the noise factor less one. The source's own noise is taken at 290 K.

.. list-table::
   :header-rows: 1

   * - contributor
     - tt
     - ss_hot
   * - M1
     - 0.239
     - 0.335
   * - Lg loss
     - 0.271
     - 0.327
   * - M2a and M2b
     - 0.112
     - 0.215
   * - Rb
     - 0.027
     - 0.029
   * - Lt loss
     - 0.015
     - 0.022
   * - Ls loss
     - 0.014
     - 0.017
   * - Rd
     - 0.011
     - 0.013
   * - Rdamp
     - 0.002
     - 0.002
   * - Rbl, clamp, M3, dividers, decode, mirror and switches
     - 0.001
     - 0.002
   * - total (F - 1)
     - 0.693 (NF 2.29 dB)
     - 0.963 (NF 2.93 dB)

Before the gain step the cascode's share was 0.090 at tt and 0.168 at ss_hot. M3's 60 fingers add
their junctions and 40 fF of wiring to x, which lowers the x pole and raises the cascode's share
of F - 1, while M1 and the losses barely move. M1's gate resistance is in neither the kit's model
nor the extraction. A schematic run of the noise bench with a 1.67 ohm resistor in series with
M1's gate gave it a share of 0.036 at tt and 0.043 at ss_hot, 0.096 and 0.101 dB of noise figure,
before the gain step.

In low gain the modes bench of ``signoff run signoff/lna_modes.toml`` prints the noise figure
alone, not its contributions.

.. list-table::
   :header-rows: 1

   * - figure in low gain
     - tt
     - ss_hot
   * - NF, circuit (modes bench)
     - 7.11 dB
     - 8.32 dB
   * - NF, model (model bench)
     - 7.08 dB
     - 8.30 dB

M2a's channel noise dominates there. It leaves M2a's source into x and returns mostly through M3,
so three quarters of it reaches ld while only a quarter of the signal does, and the output side is
referred to the input through 12 dB less gain. The model carries M2a's noise on that path, and its
low-gain noise figure agrees with the circuit's within 0.05 dB at every corner (section Model).
The stretch row nf_low, at most 7 dB, is missed at every corner but ss_cold (6.23 dB), and 8.32 dB
at ss_hot is its worst.

Match
-----

``make match`` designs the input and the tank at tt on the extracted macro and its leaves, and then
centres them over the four corners. The match builds its decks from flattened copies of
benches/fixture.spice, so the supply lead, reference, enable and gain drives and pads are the
testbenches' own, with the gain pin high. At tt it first solves Lt for the tank's resonance and Lg
and Ls for S11 = 0, twice over. It then tries Lt from 0.96 to 1.24 times that value in steps of 2%,
and keeps the one whose worst corner has the most margin of S21 over its 10 dB row and of S22 under
its -10 dB target. Last it tries Lg from 0.96 to 1.04 times its value in steps of 1% and keeps the
one whose worst corner has the most margin of S11 under -15 dB. Each corner's sweep runs in decks
of three pairs of Lg and Lt, because a deck of every pair holds two macro copies a pair and took
about 6 GB once the macro grew (section Design failures).

.. list-table::
   :header-rows: 1

   * - item
     - designed at tt
     - centred
   * - Lg
     - 8.037 nH
     - 8.117 nH
   * - Ls
     - 0.818 nH
     - 0.818 nH
   * - Lt
     - 5.931 nH
     - 6.287 nH

Lt comes out 6% above its tt resonance, because ff_hot's low capacitance corner puts its tank
near 2.6 GHz at the tt value. Ls is more than twice the plan's 0.35 nH, because M1's fT at this
bias with the drawn gate and drain wiring is near 6 GHz, not 15 GHz. The shunt at rfin is 297 fF
(the fitted clamp at 197 fF and the 100 fF pad). The corners' figures in the match's own run
(build/match.log) are those of the sp bench within 0.05 dB.

The match was centred again on the drawn gain step. Against the last ``signoff run
signoff/lna.toml`` before the gain step, S21 in high gain falls by 0.03 dB at ss_hot and rises at
the other corners, and NF rises by 0.05 to 0.11 dB, within the budget of 0.5 dB of S21 and 0.25 dB
of NF at every corner. With the old match the drawn gain step had cost 0.09 to 0.27 dB of S21 and
0.06 to 0.13 dB of NF.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 before
     - S21 now
     - change
     - NF before
     - NF now
     - change
   * - tt
     - 14.487 dB
     - 14.519 dB
     - +0.032 dB
     - 2.224 dB
     - 2.287 dB
     - +0.063 dB
   * - ss_hot
     - 14.053 dB
     - 14.022 dB
     - -0.031 dB
     - 2.815 dB
     - 2.929 dB
     - +0.114 dB
   * - ss_cold
     - 15.149 dB
     - 15.232 dB
     - +0.083 dB
     - 1.759 dB
     - 1.812 dB
     - +0.053 dB
   * - ff_hot
     - 13.319 dB
     - 13.347 dB
     - +0.028 dB
     - 2.622 dB
     - 2.681 dB
     - +0.059 dB

The figures now are the sp and noise benches of ``signoff run signoff/lna.toml``.

Model
-----

model/lna.va replaces the macro between the testbench's inductors, so the model and the circuit
share Lg, Ls and Lt with their Q-of-10 losses, the pads and the supply lead. The model bench
reads the core's elements from its admittance matrix between g, s, M1's drain x, d, iref and vdd
at 2.44 GHz, once in each gain mode. x is made a port by a copy of the extracted core's subcircuit
with x added to its ports, so each element of M1 and the cascodes falls into one entry of the
matrix. vdd is a port for M3's current alone. The cascode gates with their MIMs lie inside the
matrix, so each gate's own impedance and the cascodes' couplings to it are held there.

The instance parameter low_gain selects the mode. M1's elements come from high gain, the
cascode's (c_x, gm2, gds2, gamma2, c_m2, c_xd and c_d) from each mode, the low-gain set named with
_low, and M3's (gm3, gds3, c_m3 and gamma3) from low gain. M3 is a current buffer of its own from
x to vdd rather than a share of gm2, because in low gain M2a's channel noise leaves its source into
x and returns mostly through M3, and a share of gm2 would lose that path. The mode selects values
rather than contributions, since a branch with its current, charge and noise inside an if on a
parameter put the compiled model 0.04 dB off in ac.

The core's bench holds g, s, d, iref and vdd at the voltages that an operating point of the whole
circuit in the fixture gives them in each mode. Ls's series resistance of 1.25 ohm carries M1's
current, so M1's source sits about 4 mV above ground and M1 runs some 6% below the mirror's ratio.
Each port is driven through 1 mF, since the round-off of a 1 F drive leaves about 25 uS on each
port's own admittance.

M1 and the cascodes each carry a transcapacitance beside their transconductance. The channel
charge lags the gate, so Y(x, g), Y(x, s) and Y(d, x) hold susceptance beyond the couplings that
the reverse entries show. c_m1 (83 to 96 fF over the corners) and c_m2 (78 to 102 fF in high
gain) amount to a delay of about 2 ps in gm1 and gm2, and c_mb1 is the same lag in M1's body
transconductance. The elements read back the matrix that they came from within 0.09 to 0.27% of
its largest entry in high gain and 0.17 to 0.34% in low gain (core_reading_error_pct and
core_low_reading_error_pct).

The model's table of passives (PASSIVES in lna/model.py) follows the drawn macro's netlist, in
which Cblk and Rb meet at the core's g pin and a damping branch of res_generic_po and MIM lies
across Csup. The model carries that branch as r_damp with its thermal noise in series with
c_damp. It has no gate resistance, since the extraction has none either.

The drawn macro's own wiring comes from its flat extraction pair by pair: the capacitance between
two nets less what a leaf's own extraction holds between the ports those nets reach
(macro_wiring). The core alone holds 79.5 fF on g, 73.2 fF on s and 77.0 fF on d, and the clamp
56.5 fF on its pad, so a flat total taken whole would count these twice. A coupling between two
nets that the model has, such as the 133.2 fF beside Cblk between g and lg, stays a coupling in
parallel with that element, because lumped to ground it would load M1's gate and cost 1.6 dB of
S21. Couplings to vss, vdd and the bias nets go to ground. The bench stops on a wiring below zero,
which is how a leaf counted twice shows, and on a coupling of 1 fF or more between two RF nets
for which the model has no element.

gamma reads 1.57 to 1.78 for M1, 1.15 to 1.34 for M2a and M2b in either mode and 1.24 to 1.42
for M3, from their noise currents into x in a .noise run of the core. From the model bench and the
noise bench of ``signoff run signoff/lna.toml``, on the extracted macro in high gain:

.. list-table::
   :header-rows: 1

   * - corner
     - S21, circuit
     - S21, model
     - NF, circuit
     - NF, model
   * - tt
     - 14.519 dB
     - 14.487 dB
     - 2.287 dB
     - 2.285 dB
   * - ss_hot
     - 14.022 dB
     - 14.011 dB
     - 2.929 dB
     - 2.920 dB
   * - ss_cold
     - 15.232 dB
     - 15.216 dB
     - 1.812 dB
     - 1.807 dB
   * - ff_hot
     - 13.347 dB
     - 13.294 dB
     - 2.681 dB
     - 2.679 dB

In low gain the model bench compares the model with the circuit in the same fixture with the gain
pin low. Its S21 error, s21_low_error_db, is the row model_low of ``signoff run
signoff/lna_modes.toml``. The low-gain share, the part of x's current that passes M2a to ld, reads
0.257 to 0.259 against the 0.25 of the finger ratio (share_low).

.. list-table::
   :header-rows: 1

   * - corner
     - S21 low, circuit
     - S21 low, model
     - error
     - NF low, circuit
     - NF low, model
   * - tt
     - 1.878 dB
     - 1.868 dB
     - 0.010 dB
     - 7.110 dB
     - 7.080 dB
   * - ss_hot
     - 1.472 dB
     - 1.479 dB
     - 0.007 dB
     - 8.325 dB
     - 8.298 dB
   * - ss_cold
     - 2.612 dB
     - 2.613 dB
     - 0.001 dB
     - 6.225 dB
     - 6.205 dB
   * - ff_hot
     - 0.631 dB
     - 0.610 dB
     - 0.021 dB
     - 8.034 dB
     - 7.985 dB

Before the macro was drawn, the model read S21 0.30 to 0.38 dB high at every corner on the
extracted leaves. Each idealisation of the model was put into that circuit one at a time, in the
fixture, and S21 at 2.44 GHz compared with the circuit's. The exact admittance matrix in place of
the core gives the circuit's S21 within 0.0001 dB, so nothing outside the matrix's five ports is
lost.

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

With Lg and Ls exchanged in the match file, the source inductor's 12.4 ohm takes about a third
of M1's current. The model bench used to catch that slip only because its core stayed at the
designed bias. It now follows the circuit within 0.05 to 0.24 dB on the extracted macro, so the
entry lg_ls_exchanged_model stays as a listed miss and the slip is caught by the s11 row.
model_s21 catches a slip in the model itself instead: Cblk and Cout exchanged in its equations
put its S21 about 6 dB below the circuit's.

Crossings
---------

``make crossings`` runs sp, tran, pd, the core's bias bench, the supply bench and the modes bench
once on the extracted macro at seven corners beyond the sign-off's four, and sp with 50 fF and
200 fF pads at tt (crossings/). On the drawn gain step it took 7 min 52 s and exited 0, and no row
is missed there. The low-gain noise figure misses its 7 dB target, a row that gates nothing, at
five of the seven corners. The pd bench lists its figures as printed, so power-down currents
under 2 nA are read at every corner.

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
     - 15.13 dB
     - -23.68 dB
     - 1.027
     - 15.14 dB
     - 6.96 mW
     - 0.33 nA
     - 3.146 mA
     - 1.245 V
     - 4.32 dB
   * - ff, 1.62 V, 85 C, low res and cap
     - 12.88 dB
     - -22.14 dB
     - 1.030
     - 12.89 dB
     - 5.67 mW
     - 3.28 nA
     - 3.150 mA
     - 0.896 V
     - 4.14 dB
   * - ss, 1.62 V, 85 C, low res and cap
     - 13.41 dB
     - -25.10 dB
     - 1.026
     - 13.41 dB
     - 5.30 mW
     - 2.10 nA
     - 2.926 mA
     - 0.841 V
     - 4.15 dB
   * - ff, 1.98 V, 85 C, high res and cap
     - 14.16 dB
     - -22.95 dB
     - 1.022
     - 14.14 dB
     - 7.07 mW
     - 2.97 nA
     - 3.203 mA
     - 1.275 V
     - 4.56 dB
   * - sf, 1.8 V, 27 C
     - 14.68 dB
     - -24.46 dB
     - 1.023
     - 14.68 dB
     - 6.01 mW
     - 0.44 nA
     - 2.987 mA
     - 1.073 V
     - 4.06 dB
   * - fs, 1.8 V, 27 C
     - 14.30 dB
     - -26.29 dB
     - 1.025
     - 14.29 dB
     - 5.97 mW
     - 0.32 nA
     - 2.973 mA
     - 0.990 V
     - 4.07 dB
   * - ss, 1.98 V, -40 C, high res and cap
     - 15.48 dB
     - -23.49 dB
     - 1.020
     - 15.46 dB
     - 6.46 mW
     - 0.33 nA
     - 2.915 mA
     - 1.151 V
     - 4.24 dB
   * - tt, 50 fF pads
     - 14.52 dB
     - -23.78 dB
     - 1.032
     -
     -
     -
     -
     -
     -
   * - tt, 200 fF pads
     - 14.51 dB
     - -24.99 dB
     - 1.015
     -
     -
     -
     -
     -
     -

.. list-table::
   :header-rows: 1

   * - corner
     - gain step
     - S21 in low gain
     - worst S11 in low gain
     - mu in low gain
     - NF in low gain
   * - ff, 1.98 V, -40 C, low res and cap
     - 12.93 dB
     - 2.21 dB
     - -15.60 dB
     - 1.030
     - 5.93 dB
   * - ff, 1.62 V, 85 C, low res and cap
     - 12.64 dB
     - 0.25 dB
     - -17.69 dB
     - 1.028
     - 8.38 dB
   * - ss, 1.62 V, 85 C, low res and cap
     - 12.61 dB
     - 0.79 dB
     - -17.80 dB
     - 1.025
     - 8.44 dB
   * - ff, 1.98 V, 85 C, high res and cap
     - 12.61 dB
     - 1.55 dB
     - -20.04 dB
     - 1.022
     - 7.92 dB
   * - sf, 1.8 V, 27 C
     - 12.72 dB
     - 1.96 dB
     - -20.23 dB
     - 1.025
     - 7.04 dB
   * - fs, 1.8 V, 27 C
     - 12.56 dB
     - 1.75 dB
     - -18.78 dB
     - 1.023
     - 7.19 dB
   * - ss, 1.98 V, -40 C, high res and cap
     - 12.66 dB
     - 2.82 dB
     - -18.77 dB
     - 1.021
     - 6.07 dB

The lowest gain, at ff with 1.62 V and 85 C, is 2.9 dB above the row, and the least mu, 1.015
with 200 fF pads, sits at the 20 GHz edge like the sign-off corners'. The gain step stays within
12.56 to 12.93 dB.

Run time
--------

The runs were timed with ``/usr/bin/time`` on 8 cores. ``signoff run signoff/lna.toml`` took
13 min 21 s of wall time and 24 min 46 s of CPU, of which the spec check took 304 s and the faults
495 s, while ``signoff run signoff/lna_modes.toml`` and ``make linearity`` shared the cores.
signoff/lna_modes.toml took 10 min 23 s of wall time and 33 min 28 s of CPU beside the same runs,
605 s of it in the spec check. ``make linearity``, with the low-gain compression curve, took
47 min 25 s of wall time and 160 min of CPU, with the two sign-off runs beside it for part of that
time. Run alone, signoff/lna_macro.toml took 39 s, 31 s of it in DRC, and signoff/lna_clamp.toml
and signoff/lna_core.toml took 8.2 s and 9.5 s. ``make build`` spends about 55 s in the match,
whose corner sweeps run in decks of three pairs. The whole of .ci/run, in a fresh clone with an
empty HOME and ../shared beside it, took 16 min 33 s of wall time and 56 min 37 s of CPU on 8 cores
on the drawn gain step (5 min 59 s and 15 min 55 s before it), with 311 tests, the low-power bench
and every configuration's faults. Its signoff/lna.toml spent 117 s in the spec check and 352 s
in the faults.

Each bench below was timed before the gain step with ``/usr/bin/time`` around ``signoff sim`` on
the extracted macro at tt, one thread, post script included, while ``make linearity`` ran beside
it.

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

The flat macro then simulated about as fast as the two extracted leaves had, because the MIMs and
resistors add few nodes beside the core's finger instances, 180 then and 244 since the gain step.
