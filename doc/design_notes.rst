Design notes
============

These notes keep what the design met on the way to its present state: each failure with its
cause and fix, the power-down budget, the noise contributions and the cost of the longest run.
Every figure names the command that made it. All of them are from the schematic netlists with
estimated wire loads, since neither cell is drawn yet.

Operating point
---------------

M1 is 80 fingers of 5 um at L = 0.15 um, and MB is 9 of the same fingers. The tran bench at tt
(``signoff sim signoff/lna.toml tran --corner tt --schematic``) reads 5.87 mW, of which 0.54 mW
is the reference. The same bench reads 4.67 mW at ss_hot, 4.37 mW at ss_cold and 8.47 mW at
ff_hot. The mirror copies the reference well at tt only, because MB's drain sits at its gate
voltage while M1's drain follows the cascode, and drain-induced barrier lowering at L = 0.15 um
makes the ratio depend on that difference. This does not touch a row of the specification, but
the planned row of the drawn core (3.0 mA within 10%) must be restricted to tt or the bias
changed before that configuration is written.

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

The pd bench prints no ``as_printed`` list, although at tt its figure (0.0002 uA) looks to
signoff like a value without its unit prefix. The row is judged only at ff_hot, where 0.0020 uA
is accepted, and ``as_printed`` would also let a negative reading pass the row.

Power-down budget
-----------------

From ``make pd-budget`` (benches/pd_budget.sp at ff_hot, the conditions of the pd bench, with
each device's operating-point currents at the end of the run). The deck fails when the listed
devices differ from the supply current by more than 2%.

.. list-table::
   :header-rows: 1

   * - device
     - current at ff_hot
   * - M1 and M2 stack, off, through ld
     - 1.606 nA
   * - M2 drain junction at ld
     - 0.337 nA
   * - reference pass PMOS, n-well junctions and GIDL
     - 0.041 nA
   * - inverter 1 PMOS, on, feeding the off NMOS
     - 0.015 nA
   * - vcas PMOS, off
     - 0.004 nA
   * - inverter 2 PMOS, off
     - 0.003 nA
   * - total from the supply
     - 2.007 nA

The NMOS pull-downs, Rd and Csup see no voltage in power-down and carry no current. The total
is a thousandth of the 2 uA limit and a fiftieth of the 0.1 uA target.

Noise contributions
-------------------

From the noise bench (``signoff sim signoff/lna.toml noise --corner CORNER --schematic``), as
shares of the noise factor less one. The source's own noise is taken at 290 K.

.. list-table::
   :header-rows: 1

   * - contributor
     - tt
     - ss_hot
   * - Lg loss
     - 0.279
     - 0.333
   * - M1
     - 0.179
     - 0.296
   * - M2
     - 0.064
     - 0.124
   * - gate resistance estimate
     - 0.032
     - 0.038
   * - Rb
     - 0.029
     - 0.032
   * - Lt loss
     - 0.013
     - 0.020
   * - Ls loss
     - 0.013
     - 0.016
   * - Rd
     - 0.008
     - 0.011
   * - Rbl, clamp, switches and mirror
     - 0.001
     - 0.001
   * - total (F - 1)
     - 0.619 (NF 2.09 dB)
     - 0.871 (NF 2.72 dB)

Lg's loss and M1 lead, as planned. M2 carries more than the plan's share for the output stage,
as a cascode does whose middle node holds M1's drain capacitance at 2.44 GHz.

Match
-----

``make match`` designs Lg = 8.433 nH, Ls = 0.672 nH and Lt = 5.774 nH at tt. Ls is about twice
the plan's 0.35 nH, because M1's fT at this bias is near 7 GHz, not 15 GHz. Lt is below the
plan's 7 nH, because the tank node carries about 0.7 pF with Cout and the load. The shunt at
rfin is 265 fF (the fitted clamp and the 100 fF pad) against the plan's 400 fF.

Run time
--------

One wake run at tt (``signoff sim signoff/lna.toml wake --corner tt --schematic``, 0.8 us at a
20 ps maximum step) takes 10.8 s of wall time and 11.0 s of CPU, post script included. The
whole ``signoff run signoff/lna.toml`` takes 36 s of wall time on 8 cores. The extracted core is
not timed yet.
