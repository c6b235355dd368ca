Design review
=============

The plan was reviewed before design work against the specification alone, and the first circuit
and the revised plan were reviewed a second time. Later rounds took the bias as built, the drawn
macro, the gain step and the delivered views. Each finding below is a case worked through the
plan that breaks it, with the fix taken into the design and the test or run that now covers it.
No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At 10 MHz the output port sees Cout into a nearly lossless Lt and the reverse gain is
       below 1e-5, so mu equals 1/\|S22\| and sits within 1e-6 of 1. The stability row would pass
       or fail on rounding.
     - binding row with no margin
     - Rbl (2 kohm of res_high_po from rfout to vss) makes \|S22\| about 0.95 at 10 MHz. mu is
       computed in double precision from the complex S-parameter vectors.
     - row stability at every corner, ``test_mu_of_attenuator_by_hand`` and
       ``test_least_mu_keeps_double_precision_near_one`` in tests/test_measure.py
   * - 2
     - ngspice reports a source's current into its positive terminal, so power and power-down
       current read negative and pass their max rows for any current. A signed model error
       passes a model that is 3 dB low. Gain against the open-circuit tone reads 6 dB low.
     - binding rows judged for the wrong reason
     - Every figure is defined with its sign and reference. The measurement fails on a
       non-positive power and on one below the reference's own 0.54 mW. A power-down current
       driven back into the supply keeps its negative sign, which fails the max row.
     - ``test_power_of_resistor_load``, ``test_power_of_absorbing_source_fails``,
       ``test_power_below_reference_fails``,
       ``test_power_down_current_into_the_source_keeps_its_sign``,
       ``test_gain_of_known_tone`` and ``test_s21_error_is_a_magnitude_in_both_orders``
   * - 3
     - With Cblk entered in nF the gate never reaches its bias, no cycle leaves the 1 dB band
       around the off-state feedthrough, and a naive wake-up figure reads 0 ns.
     - the mode-change row is blind
     - The wake script fails when the settled gain is below 10 dB, when the output before enable
       is not 20 dB below the settled output, or when the settled window is not flat to 0.1 dB.
     - ``test_wake_that_never_wakes_fails`` and ``test_wake_of_known_settling_time``, and the
       planted fault cblk_in_nanofarads caught by row wake
   * - 4
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction, so the
       drawn cells would go unchecked.
     - layout unchecked
     - Each drawn leaf gets its layout key in signoff/lna.toml and a kind analog configuration of
       its own.
     - signoff/lna_clamp.toml and signoff/lna_core.toml (DRC, LVS and extraction), and the planted
       layout fault clamp_gate_floating caught by LVS
   * - 5
     - A 2 us wake-up run at 10 ps on the extracted core, rerun by every fault at four corners,
       does not fit the 30 minute CI aim.
     - CI time
     - The wake run is 0.8 us at 20 ps, pd runs without a tone, and only the Cblk fault uses the
       wake testbench.
     - wake at 20 ps in benches/wake.sp, timed on the extracted cells at 56 to 58 s a corner in
       the Run time section of doc/design_notes.rst
   * - 6
     - In power-down the vcas PMOS alone sees the whole supply, and at L = 0.15 um it leaks
       0.4 to 0.9 uA at ff_hot.
     - margin on pd_current
     - The vcas PMOS and the inverter PMOS devices are long-channel (0.5 um) and narrow.
     - row pd_current at ff_hot, and the device budget in doc/design_notes.rst
   * - 7
     - The shunt at rfin is 400 fF, not 350 fF, and the thermal shares grow at 85 C, so NF at
       ss_hot is 3.5 to 4.1 dB with about 1 dB of margin.
     - margin on nf
     - Noise budget restated. Rb stays at 10 kohm, because a larger Rb breaks the wake-up time
       constant.
     - row nf at every corner, and the contributions from .noise in doc/design_notes.rst
   * - 8
     - A mirror ratio 20% off gives 7.0 mW at tt against the 6 mW budget.
     - budget overrun
     - MB is 8 of M1's 80 fingers, and its drain is held at M1's (finding 10), so that M1
       carries 3.0 mA.
     - row power at tt, reported against the budget in README.md, and row core_current of
       signoff/lna_core.toml
   * - 9
     - With about 0.2 pF at ld, Lt's loss is about 1.1 kohm in parallel, so the gain depends on
       Lt's Q and a 12 dB worst-corner target left 0.4 dB of margin.
     - margin on s21
     - Rd of 1.43 kohm, which with Lt's loss gives a tank near 550 ohm, and S21 targets of
       14 dB at tt and 12 dB at the worst corner.
     - row s21 at every corner, with its margin in README.md
   * - 10
     - With MB as a diode, M1's drain followed the cascode while MB's sat at its own Vgs, and
       the core drew 2.4 mA at ss_cold and 4.0 mA at ff_hot for the same reference.
     - budget overrun at the corners
     - A wide-swing cascode mirror. A replica of M2 sits on MB's drain, so MB's and M1's
       drains sit within about 50 mV of each other at every corner.
     - row core_current of signoff/lna_core.toml (2.7 to 3.3 mA) at the four corners on the
       extracted core, and ``make crossings``
   * - 11
     - A diode replica of M2 stacked on MB puts the iref pin at two Vgs, above the 1.62 V
       supply at ss_cold.
     - headroom, binding at ss_cold
     - The cascode gates come from dividers of their own, and MB's gate is on the iref pin, so
       the pin sits at one Vgs.
     - row iref_headroom of signoff/lna_core.toml, at least 0.25 V below vdd at every corner
   * - 12
     - In a fresh clone ``make`` ended with a bare error, because the post scripts need scipy
       and the Makefile hid the simulation's output.
     - the main command fails for a new user
     - The Makefile makes its own Python environment from requirements.txt, and a failing
       simulation prints its log.
     - .ci/run runs ``make`` and ``make test`` in a fresh clone with an empty HOME
   * - 13
     - The single-capacitor clamp comparison uses the clamp's own 0 V capacitance at the same
       corner, which says little about a designer's usual fixed capacitor.
     - datasheet figure that says little
     - Three comparisons at every corner for the datasheet.
     - s11_shift_mhz, s11_shift_tt_mhz and s11_shift_junction_mhz of the clamp bench in
       signoff/lna_clamp.toml, quoted in doc/datasheet.rst
   * - 14
     - The match wrote its own copy of the testbench fixture, so a change to
       benches/fixture.spice would not reach the match.
     - silent disagreement between match and testbenches
     - The match builds its decks from flattened copies of benches/fixture.spice and reads the
       pad capacitance from it.
     - ``test_fixture_copy_*`` in tests/test_match.py, and [[rebuilt]] of spice/match.spice
   * - 15
     - The iref diverter fault cannot move the power-down current, because the reference has
       a supply of its own in that testbench and M2's gate stays pulled down.
     - planted fault not caught
     - The entry stays as a listed miss, the same patch is caught by function_tt, and Rd
       returned to vss is planted for pd_current.
     - faults check: diverter_on_enable listed in signoff/pending, diverter_on_enable_gain and
       rd_to_vss caught
   * - 16
     - With Cblk entered in nF the wake script exited with an error, which signoff counts as a
       crash and not as a caught fault.
     - planted fault not caught
     - For an output that has not settled the script prints the time from enable to the end of
       the run, a lower bound above the limit.
     - cblk_in_nanofarads caught by wake at every corner
   * - 17
     - A model without Lt's loss reads S21 3 to 4 dB high.
     - binding row model_s21
     - Lt's loss comes from the testbench's own inductor model, and the model carries M1's drain
       pole, Rbl and the gate resistance.
     - model_s21 at every corner (0.015 dB or less), and the fault cblk_cout_exchanged_model
   * - 18
     - The extracted core has a BSIM4 instance for each finger, so the wake runs and the faults
       could take most of the CI time.
     - CI time
     - One wake run on the extracted netlist is timed and the CPU table restated from it.
     - Run time in doc/design_notes.rst

Third round: the revised bias
-----------------------------

The bias as built departs from the revised plan in three ways: Rb is fed from the iref pin with no
bias node or pass gate, the replica cascode has a divider of its own beside vcas's, and one
inverter drives every switch. One reviewer who had only the specification and this description
of the bias, with the core's and the macro's netlists, worked the corners beyond the sign-off's,
mismatch, start-up and power-down through it in hand calculations and ngspice runs of its own.
Those runs are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - An sp deck left in build/ had Lg and Ls exchanged and gave 2.0 mA of core current and an
       S11 of -0.8 dB at tt.
     - none
     - None. The deck was the trial run of the planted fault lg_ls_exchanged, and the committed
       spice/match.spice holds the designed values.
     - [[rebuilt]] of spice/match.spice, and the fault lg_ls_exchanged caught by s11
   * - 20
     - Mismatch of MB (sigma of Vth about 2 mV) spreads the core current by a sigma of 81 to
       93 uA. Over 60 seeds 8% fall below 2.7 mA at ss, 1.62 V, -40 C and 3% rise above 3.3 mA at
       ff, 1.98 V, 85 C, while the fixed seed of the sign-off passes.
     - margin
     - None. The 2.7 to 3.3 mA window is held at the nominal corners, no row of the
       specification fails at the low-current tail, and more area in MB would need a larger
       reference.
     - row core_current at the four corners, and s21_mismatch over 30 samples at tt
   * - 21
     - Under the same mismatch 22% of seeds at tt exceed the 6 mW budget, up to 6.22 mW.
     - cosmetic
     - None. The power row's limit is 12 mW.
     - row power at tt

Checked and holding in this round: the iref pin at least 0.777 V below vdd at every crossing, every
saturation margin above 127 mV, power-down current at most 3.7 nA, wake-up within 169 ns at every
crossing, no overshoot of iref at enable or when the reference arrives after enable, a mirror loop
that settles monotonically in about 3 ns, an enable threshold of 0.63 to 0.82 V, and noise from the
dividers and the mirror below 0.001 dB.

Fourth round: the drawn leaves and the whole macro
--------------------------------------------------

The landed design with both leaves drawn was read as netlists, layout scripts, extracted figures
and S-parameter sweeps, and given a supply-ripple testbench of its own. The plan to draw the whole
macro and damp its supply was then reviewed by hand calculation against the as-built files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - The testbench's 1 nH supply lead and the 20 pF Csup resonate at 1.1 GHz with a Q near
       25. A ripple on the board supply reached vdd 27.8 dB larger and rfout at +13.2 dB, and
       S21 showed a second peak of +9 dB at 1.1 GHz.
     - robustness, no row
     - A damping branch across Csup, and a supply testbench (benches/supply.sp) that prints
       the gain from the board supply to vdd and to rfout.
     - row vdd_peak of signoff/lna_macro.toml at the four corners, with supply_to_out_db
       printed beside it, and ``test_supply_peak_of_a_known_resonance``
   * - 23
     - A damping capacitor equal to Csup with 7 ohm still peaks near +9.8 dB, and no resistor
       brings it below +8.7 dB.
     - the new row fails at every corner
     - Cdamp is 33 units of 30 um (59.4 pF, three times Csup) behind 7.5 ohm of
       res_generic_po. Cdamp of 22 units was tried and peaked at 5.5 to 6.0 dB on the schematic.
     - row vdd_peak
   * - 24
     - A resistor in series from the vdd pin to an inner supply node sits in series with the
       tank's AC ground, because Lt returns to the pin, and costs 1.8 dB of S21.
     - binding row at risk
     - Not drawn. The damping branch is a shunt across Csup.
     - row s21 at every corner on the extracted macro
   * - 25
     - Once the macro is listed, a patch of a leaf's layout script reaches the rows only through
       a rebuilt build/gds/lna.gds, and signoff extracts a layout even when LVS fails.
     - CI fails
     - build/gds/lna.gds depends on both leaves' GDS in the Makefile, and every fault that
       touches a layout script or spice/lna.spice builds it.
     - the faults check of signoff/lna.toml
   * - 26
     - A model bench that builds its reference from the leaves and spice/lna.spice compares
       against a third netlist, and reading the wiring per net from the flat macro counts the
       core's own 81.2 fF on g twice.
     - binding row judged on the wrong netlist
     - The model bench lists lna, its reference S21 is lna's flat extraction, and the macro's
       own wiring is the flat capacitance less the leaf's own on the same port, pair by pair.
     - row model_s21, and the wiring tests in tests/test_model.py on tests/cases/wiring
   * - 27
     - The ESD loop was sized only from the pin to the pad. The clamp's drain bar was 3 um of
       metal3 and its vss port a 0.23 um metal1 strip.
     - margin, no row
     - The whole loop is drawn for 1.33 A at one pulse current density (datasheet, ESD
       loop), and the clamp's capacitance row was run again.
     - row clamp_capacitance of signoff/lna_clamp.toml, and the widths in doc/datasheet.rst
   * - 28
     - At ff_hot the tank and the output match peaked near 2.6 GHz, so S21 was 12.19 dB and
       S22 -8.2 dB at 2.44 GHz while tt read 13.89 dB and -15.7 dB.
     - margin on s21, S22 target missed
     - ``make match`` centres Lt and then Lg over the four corners, each where the worst
       corner keeps the most margin.
     - row s21 at every corner, s22_db printed beside it, and the margin tests in
       tests/test_match.py
   * - 29
     - The layout cost 1.4 dB of S21 and 0.23 dB of NF at tt, and the figure of merit fell
       from 9.2 to 5.9 per mW.
     - performance
     - Ccas is enlarged, because its reactance left M2's gate far from an AC ground. The gate
       and x wiring of the core are unchanged.
     - the figure of merit at tt in doc/datasheet.rst, from the sp, noise and tran figures
   * - 30
     - At five crossing corners the power-down figure, under about 2 nA in uA, looked to
       signoff like a value without its prefix, so ``make crossings`` failed whatever else held.
     - a record that can't fail usefully
     - The pd bench lists ipd_ua in as_printed, and its post script refuses a negative current.
     - ``make crossings``, and ``test_power_down_current_into_the_source_fails_the_post``

Fifth round: the gain step
--------------------------

The drawn macro was read as netlists, layout scripts, S-parameter sweeps and waveforms, and run
against start-up, re-wake, large-tone, supply-ripple and supply-step testbenches at tt, ss_cold and
ff_hot, all of which held. The plan then added a low-gain mode by current steering, and that plan
was reviewed by hand calculation against the kit's cards and the as-built files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - In low gain M2a's channel noise leaves its source into x and returns mostly through M3,
       so three quarters of it reaches ld while a quarter of the signal does. The steering pair
       and the output side, referred through 12 dB less gain, put the low-gain noise figure near
       5.5 dB at tt and 7 dB at ss_hot, not the 3.5 to 4.5 dB first planned.
     - target missed, model would read about 2 dB low
     - The low-gain noise figure is reported at every corner, the datasheet states the input
       level above which low gain should be selected, and the model carries M2a's noise
       returned through M3.
     - nf_low_db of the modes bench at every corner (row nf_low, printed), and the model's
       low-gain figures in the model bench
   * - 32
     - A divider of today's resistors is 13.3 kohm Thevenin at tt and 15.8 kohm at ss_hot. With
       4 pF on the incoming gate, settling to within 13 mV of vcas takes 258 to 334 ns, and a
       fixed release after 180 ns leaves the gate 97 mV short at ss_hot.
     - 250 ns target missed at the slow corners
     - The vcash and vcasl dividers have half of vcas's resistance (l = 13.85 and 9.75 um, set
       so that the heads keep the ratio), and the release is delayed by a slow inverter into a
       MOS capacitor, sized for about three of the switched dividers' time constants at ss_hot.
     - row settle of signoff/lna_modes.toml at every corner
   * - 33
     - A 1.5 us switching deck holds three judgements of 500 ns only with segments of about
       467 ns, so a mode that never settles prints a lower bound under the limit, and a decode
       that ignores the gain pin leaves the amplitude flat and reads 0 ns.
     - a row that can't fail
     - The switching deck is 2.2 us long with segments of 700 ns, and its post script fails
       when the step seen at either edge lies outside 10 to 14 dB or has the wrong sign.
     - the gain_decode_exchanged fault, and the flat-envelope tests in tests/test_modes.py
   * - 34
     - At enable, vcas and the selected gate are discharged on dividers that share the replica
       diode with MBC's, so at ss_cold MBC's gate starts 0.11 V short and the mirror closes in
       about 35 ns. A switched divider whose foot stays on the diode draws 29 uA from it and
       lowers every cascode gate by about 28 mV.
     - start-up and headroom margin
     - Every divider has a replica diode of its own at 20 uA a finger. The switched dividers
       open at the head and under the diode, and MBC's and vcas's dividers carry always-on
       dummies of those switches, so the four levels agree within 2 mV. A first version with
       the foot switch above a shared diode barely conducted at ss_cold (design notes).
     - iref_peak_v of the switch bench, ``make headroom`` in both modes, and rows
       core_current and iref_headroom of signoff/lna_core.toml
   * - 35
     - Ccas ran to the macro's right edge and up to the supply band, and the only free area
       above Cblk held one 30 um unit, so two 4 pF MIMs beside Ccas could not be drawn.
     - floor plan can't be built as stated
     - Ccas keeps one unit for vcas, its other three go to vcash, so vcas and vcash keep the
       16 fingers a pF that Ccas gave the whole cascode, and vcasl takes the free unit above
       Cblk, since M3 only dumps into vdd.
     - high-gain S21 and NF against their budget at every corner, and DRC and LVS of lna

Sixth round: the delivered views
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - The datasheet offered model/lna.va as a view, but its defaults are placeholders that
       overstate the gain and mismatch the input.
     - misleading view
     - The datasheet names each corner's card from the model bench.
     - none, a change to the documents
