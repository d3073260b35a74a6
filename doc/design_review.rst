Design review: second round
===========================

The second round read the plan and the specification only. Each case below held for
the plan as it stood; the fix went into the design or its benches, and the test or run
that covers it is named. The first round (D1 to D10) is tabled in docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The start-up bench took "final" as the last value of the transient, so a core stuck
       in the weak state at -20 C (VREF flat near 0.3 V), or a slow tail cut off by the end
       of the run, reported a short settle time and passed.
     - serious
     - Final is VREF of a checked working-state DC point at the same supply, temperature
       and code. The run fails unless the transient ends within 1 % of it with at least
       40 mV across R1.
     - startup row (benches/startup.sp); tests/test_startup_bench.py feeds a hang at
       0.3 V and a tail cut off before it settles, and both must fail.
   * - Start-up was never run with the amplifier offset that creates the weak state at
       cold, and the trip range overlapped the weak-state VREF at code 31.
     - serious
     - A row of the project's own runs start-up with an emulated input error (at least 3 sigma) of
       +-6 mV in both directions, at codes 0 and 31, both temperature ends and every
       corner. The trip was measured against the weak state it must clear.
     - startup_offset row (benches/startup_offset.sp), 24 runs a corner.
   * - The trim bench trimmed and re-measured at the corner's own supply, so the shift of
       VREF with supply after a single production trim was trimmed out.
     - serious
     - The trim runs at 1.8 V at every corner. With the code held, VREF is measured again
       at 1.62, 1.8 and 1.98 V and at the corner's supply, and vref_err_pct is the worst
       of these.
     - trimmed_accuracy, vref_typical and vref_corners rows (cacheref/trimbench.py);
       tests/test_trimbench.py covers the worst-error pick in both orders.
   * - VREF has a source impedance of about 667 kOhm and the trim procedure named no
       meter, so a 10 MOhm meter would read 6 % low and give a wrong trim.
     - serious
     - Production trim is specified with a meter of at least 5 GOhm input resistance and
       at most 0.1 nA leakage. The trim bench puts that load on VREF while trimming and
       removes it for the checks, so its 0.02 % shift is part of the trimmed error.
     - trimmed_accuracy row (cacheref/trimbench.py, meter in the trim deck).
