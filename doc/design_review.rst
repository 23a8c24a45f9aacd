napdb design review
===================

The plan was reviewed before design work by working concrete cases through
it at the worst corners, and the findings below were fixed in the plan. Two
more cases came from a second reading of the plan and the specification. Each
row gives the failing case, its severity, the fix and the test or run that
covers it, with the result of that run on the present schematic. Unless a row
says otherwise, results come from ``signoff run signoff/napdb.toml`` on the
schematic with estimated wire loads, at the four corners of
``signoff/napdb.limits.toml``. The extracted layout does not exist yet, so no
result below is on an extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 22 9 20 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - gm_u set by the noise budget (130 uS) gives 121 to 131 MHz at code 15,
       ss_hot, into 1.3 pF.
     - Blocks bandwidth.
     - gm_u set by bandwidth, at least 0.3 mS per side at ss_hot.
     - Cell bench at ss_hot, then the ac bench at code 15.
     - gm_u is 470 uS at ss_hot (``signoff sim signoff/napdb.toml cell
       --corner ss_hot``). Bandwidth at code 15 is 311 MHz at ss_hot, the worst corner. The
       extracted run waits for the drawn array.
   * - R2
     - The law without the Rf term and the source divider puts the span at
       17.4 to 17.9 dB at ff_hot with N_in 8 and N_load 6.
     - Blocks gain_span, gain_error, function_corners.
     - Nodal law with both terms, gains referred to the source EMF, pin
       figures under their own names, Rf as the fine centring knob.
     - Gain bench at every corner, printing EMF and pin spans and the fitted
       N_load + k.
     - Span from the EMF is 19.36 to 19.97 dB and at the pins 19.73 to
       20.34 dB. The fitted N_load + k is 6.49, 6.53, 6.55 and 7.19 (tt,
       ss_cold, ss_hot, ff_hot). N_in 8 with N_load 6 was also simulated and
       gave 18.03 dB at ff_hot, close to this case.
   * - R3
     - Transmission gates at V_cm are nearly off at ss_cold, so load cells
       turn inductive and peak; input-side Ron adds noise.
     - Blocks stability, costs noise margin.
     - Ron budget of 1 / (2 gm_u) at ss_cold and 600 ohm at ss_hot, lvt
       switches.
     - Cell bench (``ron_ohm``) at ss_cold and ss_hot, ac bench
       ``peak_db``.
     - The budget is missed: Ron is 2971 ohm at ss_cold and 1560 ohm at
       ss_hot. The load admittance does turn inductive at ss_cold (the cell
       bench's ``cout_ff`` is -49 fF), but the peaking is at most 0.015 dB at
       codes 0 and 15 at every corner and the noise is 3.18 nV/rtHz at
       ss_hot. The switches stay small to keep the output capacitance down
       (doc/design_notes.rst).
   * - R4
     - Wake-up passes only with a source that has no common-mode
       capacitance. With 2 pF per leg the inputs return through Rf / 8 in
       about 236 ns at ss_cold, code 0.
     - Blocks wake with a real source.
     - Hold the four signal nodes while off, at most 2 pF per leg in the pin
       table, 2 pF per leg in the wake and startup benches.
     - Wake bench at every corner, codes 0 and 15, with 2 pF per leg.
     - Wake-up is 63.2 ns at ss_cold (code 15, the worse code) and at most
       63.2 ns at every corner. The hold ties the four nodes together rather
       than to V_cm (case C1), so ``vcm_off_mv`` is 316 to 558 mV.
   * - R5
     - The cell stack does not fit at ss_cold, and a footer with no twin
       under the reference costs 35 % of the tail current.
     - Blocks im3 and gain_error at ss_cold.
     - Pair sized for low Vgs, tail Vdsat near 0.1 V with 50 mV to spare,
       footer drop under 20 mV.
     - Cell bench at ss_cold (``tail_margin_mv``, tail current against tt),
       twotone at ss_cold.
     - The tail margin is 132 mV and the tail carries 56.9 uA against
       59.5 uA at tt. The footer now sits above the tail, so the tail source
       is at vss like the mirror diode and no twin is needed
       (doc/design_notes.rst). IM3 at ss_cold is -49.0 dBc.
   * - R6
     - The code 7 to 8 step sigma is about 4.4 times the unit sigma, so the
       20-sample step sigma exceeds 0.05 dB for most seed sets at 1.2 %.
     - Blocks step_sigma (stretch).
     - Unit gm sigma of at most 0.85 %, tail long enough to stay under
       0.3 %.
     - A 300-sample gain run at tt outside CI
       (``signoff sim signoff/napdb.toml gain --corner tt --samples 300``),
       then the 20-sample row.
     - The 300-sample sigma is 0.057 dB, so the stretch row is missed there.
       The 20-sample row gives 0.044 dB and passes for this seed set. The
       300-sample figure stands in signoff/pending.
   * - R7
     - The gain-error split left no room for corners and mismatch; at
       ss_cold the law and other terms reach 0.50 dB.
     - Costs margin on gain_error and gain_error_mismatch.
     - Law at most 0.40 dB at the worst corner, other terms 0.05 dB,
       mismatch 0.10 dB, counts chosen by the nodal sweep.
     - Gain bench at every corner and the 20-sample row.
     - Gain error is 0.35 dB at tt, ss_cold and ss_hot and 0.40 dB at
       ff_hot. The 20-sample row at tt reaches 0.377 dB, and 300 samples at
       tt reach 0.405 dB.
   * - IM3 risk
     - A tail in triode at ss_cold removes the adaptive bias, for -35 to
       -47 dBc by hand estimate.
     - Risk to im3.
     - None needed beyond R5.
     - Twotone at ss_cold.
     - -49.0 dBc at ss_cold, the worst corner (-66.3 dBc at best). The
       stretch row (-50 dBc) is missed at ss_cold and stands in
       signoff/pending.
   * - C1
     - The common-mode hold replica cannot hold V_cm. With the footers open
       the array's PMOS devices source far more than the replica may sink,
       the nodes rise 0.2 to 0.3 V, and the inputs settle through Rf / N_in
       into 2 pF.
     - Blocks wake; a stronger replica breaks off_current.
     - No replica. The four nodes are tied together while off and for 35 to
       65 ns after the footers close, through a kit RC delay.
     - Scratch transients of the top at ss_cold comparing no hold, the
       replica and the ties, then the wake bench at every corner.
     - The case holds for this circuit. With the replica the inputs sat
       333 mV above V_cm and code 0 woke in 257 ns, against 295 ns with no
       hold and 27 ns with the ties. With the ties the wake bench gives at
       most 63.2 ns and the off current at ff_hot is 0.0067 uA.
   * - C2
     - Law error at the worst corner plus mismatch can pass 0.5 dB, and
       mismatch runs at tt alone.
     - Costs margin on gain_error_mismatch.
     - Mismatch at every corner, as a row of the project's own
       (``gain_error_mismatch_corners``, 20 samples at each corner).
     - That row in ``signoff run``.
     - The case holds in part. The law error is 0.40 dB at ff_hot, above
       the 0.35 dB that the case asks for, and mismatch adds to it there:
       the worst of 80 samples is 0.422 dB at ff_hot, inside 0.5 dB.
