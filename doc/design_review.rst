Design review
=============

The plan was reviewed before design work against the specification alone. Each finding below is a
case worked through the plan that breaks it, with the fix taken into the design and the test or
run that now covers it. No limit of the specification was eased.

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
       ``test_power_down_current_into_the_source_keeps_its_sign``
       and ``test_gain_of_known_tone``. The model error is not built yet.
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
     - not built yet, listed in signoff/pending
   * - 5
     - A 2 us wake-up run at 10 ps on the extracted core, rerun by every fault at four corners,
       does not fit the 30 minute CI aim.
     - CI time
     - The wake run is 0.8 us at 20 ps, pd runs without a tone, and only the Cblk fault uses the
       wake testbench.
     - wake at 20 ps in benches/wake.sp. The extracted run is not timed yet, because the core is
       not drawn.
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
     - MB's finger count is set from the tt operating point, so that M1 carries 3.0 mA.
     - row power at tt, reported against the budget in README.md
   * - 9
     - With about 0.2 pF at ld, Lt's loss is about 1.1 kohm in parallel, so the gain depends on
       Lt's Q and a 12 dB worst-corner target left 0.4 dB of margin.
     - margin on s21
     - Rd of 1.43 kohm, which with Lt's loss gives a tank near 550 ohm, and S21 targets of
       14 dB at tt and 12 dB at the worst corner.
     - row s21 at every corner, with its margin in README.md
