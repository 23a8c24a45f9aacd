napdb design review
===================

The plan was reviewed before design work by working concrete cases through
it at the worst corners, and the findings below were fixed in the plan. Two
more cases (C1 and C2) came from a second reading of the plan and the
specification, R8 to R14 from a review of the first cut, and D1 and D2 are
the two findings of that review that were left to the datasheet, and D3 one
found later in the documents. R15 to R20
came from a review of the drawn array, the model and the datasheet, which
measured R15 and R20 with its own runs. E1 to E5 came from a review of the
level detector and the AGC loop before they were designed, and their runs
are at tt alone for this first cut. Each row gives
the failing case, its severity, the fix and the test or run that covers it,
with the result of that run on the present design. Unless a row says
otherwise, results come from ``signoff run signoff/napdb.toml`` on the
commit that the README names, at the four
corners of ``signoff/napdb.limits.toml``. That run simulates the whole
macro, the gain array, the mirror and the power-down block, from its flat
extraction (capacitance only).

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
     - gm_u is 723 uS at ss_hot (``signoff sim signoff/napdb.toml cell
       --corner ss_hot``). With the whole macro extracted, the bandwidth at
       code 15 is 256.4 MHz at ss_hot, the worst corner, and the array's own
       configuration gives 263.2 MHz there.
   * - R2
     - The law without the Rf term and the source divider puts the span at
       17.4 to 17.9 dB at ff_hot with N_in 8 and N_load 6.
     - Blocks gain_span, gain_error, function_corners.
     - Nodal law with both terms, gains referred to the source EMF, pin
       figures under their own names, Rf as the fine centring knob.
     - Gain bench at every corner, printing EMF and pin spans and the fitted
       N_load + k.
     - Span from the EMF is 19.44 to 19.94 dB and at the pins 19.83 to
       20.32 dB. The fitted N_load + k is 6.52, 6.57, 6.57 and 7.07 (tt,
       ss_cold, ss_hot, ff_hot). N_in 8 with N_load 6 was also simulated on
       the first cut and gave 18.03 dB at ff_hot, close to this case.
   * - R3
     - Transmission gates at V_cm are nearly off at ss_cold, so load cells
       turn inductive and peak; input-side Ron adds noise.
     - Blocks stability, costs noise margin.
     - Ron budget of 1 / (2 gm_u) at ss_cold and 600 ohm at ss_hot, lvt
       switches.
     - Cell bench (``ron_ohm``) at ss_cold and ss_hot, ac bench
       ``peak_db``.
     - The budget is missed: Ron is 3125 ohm at ss_cold and 1587 ohm at
       ss_hot. The load admittance does turn inductive at ss_cold (the cell
       bench's ``cout_ff`` is -146 fF), but the peaking is at most 0.025 dB
       at codes 0 and 15 at every corner and the noise is 2.80 nV/rtHz at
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
     - Wake-up is at most 57.7 ns (ss_hot). The inputs are shorted to
       each other rather than held at V_cm while off (cases C1 and R11), so
       they float 324 to 541 mV above V_cm before en rises
       (``vcm_off_mv``).
   * - R5
     - The cell stack does not fit at ss_cold, and a footer with no twin
       under the reference costs 35 % of the tail current.
     - Blocks im3 and gain_error at ss_cold.
     - Pair sized for low Vgs, tail Vdsat near 0.1 V with 50 mV to spare,
       footer drop under 20 mV.
     - Cell bench at ss_cold (``tail_margin_mv``, tail current against tt),
       twotone at ss_cold.
     - The tail margin is 90 mV and the tail carries 93.9 uA against
       98.9 uA at tt. The footer now sits above the tail, so the tail source
       is at vss like the mirror diode and no twin is needed
       (doc/design_notes.rst). The footer drops 23 mV at ss_cold and up to
       64 mV at ff_hot, over the 20 mV budget, where the tail margin is
       large. IM3 at ss_cold is -62.7 dBc.
   * - R6
     - The code 7 to 8 step sigma is about 4.4 times the unit sigma, so the
       20-sample step sigma exceeds 0.05 dB for most seed sets at 1.2 %.
     - Blocks step_sigma (stretch).
     - Unit gm sigma of at most 0.85 %, tail long enough to stay under
       0.3 %.
     - A 300-sample gain run at tt outside CI
       (``signoff sim signoff/napdb.toml gain --corner tt --samples 300``),
       then the 20-sample row.
     - The unit gm sigma is 0.90 % cell to cell after R8. The 20-sample row
       gives 0.039 dB on the extracted macro, and the 300-sample run at tt
       0.041 dB (``make model``, with the whole macro extracted).
   * - R7
     - The gain-error split left no room for corners and mismatch; at
       ss_cold the law and other terms reach 0.50 dB.
     - Costs margin on gain_error and gain_error_mismatch.
     - Law at most 0.40 dB at the worst corner, other terms 0.05 dB,
       mismatch 0.10 dB, counts chosen by the nodal sweep.
     - Gain bench at every corner and the 20-sample row.
     - Gain error is 0.34 to 0.35 dB at tt, ss_cold and ss_hot and 0.39 dB
       at ff_hot. The 20-sample row at tt reaches 0.370 dB. The model bench
       (``signoff sim signoff/napdb.toml model``) gives a law error of 0.344
       to 0.388 dB from the unit cell's fits, within 0.011 dB of the
       transistors, and ``make model`` keeps every one of 10,000 mismatch
       samples at every corner within 0.422 dB.
   * - IM3 risk
     - A tail in triode at ss_cold removes the adaptive bias, for -35 to
       -47 dBc by hand estimate.
     - Risk to im3.
     - None needed beyond R5.
     - Twotone at ss_cold.
     - -62.7 dBc at ss_cold, the worst corner (-71.6 dBc at best), so the
       stretch row (-50 dBc) is met too. The tail margin there is 90 mV.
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
       hold and 27 ns with the ties. The ties now close only during the
       hold (R11). The wake bench gives at most 57.7 ns (ss_hot) and the off current
       at ff_hot is 0.0083 uA.
   * - C2
     - Law error at the worst corner plus mismatch can pass 0.5 dB, and
       mismatch runs at tt alone.
     - Costs margin on gain_error_mismatch.
     - Mismatch at every corner, as a row of the project's own
       (``gain_error_mismatch_corners``, 20 samples at each corner).
     - That row in ``signoff run``.
     - The case holds in part. The law error is 0.39 dB at ff_hot, above
       the 0.35 dB that the case asks for, and mismatch adds to it there:
       the worst of 80 samples is 0.406 dB at ff_hot, inside 0.5 dB.
   * - R8
     - The step sigma misses the stretch row, most likely through the tails:
       0.057 dB over 300 samples at tt, with a tail (W 21, L 1) that
       mismatches by about 1.5 to 2 % in current.
     - Stretch step_sigma.
     - Measure the split, then up to three sizing attempts.
     - Cell bench over 300 samples at tt with a second Gm cell on the same
       gates, then ``signoff sim signoff/napdb.toml gain --corner tt
       --samples 300`` for each attempt.
     - The case holds only in part. The cell-to-cell gm sigma was 1.19 %,
       of which the tail gave 0.49 %, the PMOS 0.66 %, the pair 0.76 % and
       the adaptive-bias stacks 0.49 %, so the tail was not the main part. A
       tail four times larger left 1.13 %. The first recorded attempt (tail
       100 uA, PMOS and pair widths scaled with it) gave 0.90 % and a
       300-sample step sigma of 0.040 dB on the schematic, and is built.
       On the extracted array the 20-sample row gave 0.043 dB, and
       ``signoff sim signoff/napdb.toml gain --corner tt --samples 300``
       gave 0.042 dB, so the stretch row is met and no further attempt
       was made. On the extracted macro the 20-sample row gives 0.039 dB,
       the 300-sample run 0.041 dB, and IM3 at ss_cold is -62.7 dBc, inside
       the stretch -50 dBc.
   * - R9
     - The generic res_high_po may not extract as itself, and the kit's
       Magic rules extract a 0.35 um body as res_high_po_0p35.
     - Blocks lvs on the drawn array, moves Rf.
     - Draw one Rf, extract it, and use that device and size in every
       schematic.
     - ``signoff extract`` of one drawn Rf, then the lvs check of
       ``signoff run signoff/napdb_array.toml``.
     - The device name was right and the value shift was not seen. Both
       forms extract as res_high_po_0p35, whose model in this kit calls the
       generic one at w 0.35, so the same length gives the same value. A
       straight segment extracts at its drawn length, and the snake of eight
       25.41 um segments extracts as one device of l = 200.03 um, because
       the turns take 3.25 um. The cells now name that device and length
       (199.95 kohm at tt), and LVS matches.
   * - R10
     - A short off time releases the ties early, because the delay charges
       and discharges through the same 150 kohm.
     - Blocks wake for duty-cycled use.
     - A PMOS on the delay node, gated by en_x, resets the delay within
       6 ns of en falling.
     - The rewake bench (en low for 20, 45, 70 and 150 ns, codes 0 and 15)
       and the project's own row ``rewake`` at 250 ns, every corner.
     - Before the fix, at ss_cold on the schematic, wake took 148, 207, 39
       and 58 ns after the four off times. With the reset the row gives 45.1
       to 57.7 ns.
   * - R11
     - Powered down, the ties pass the input to the outputs at about -6 dB
       from the EMF, louder than code 0 when on.
     - The power-down pin does not mute.
     - The input-to-output ties close only during the wake hold, and two
       PMOS devices short inp to inn and outp to outn while en is low.
     - The wake bench figure ``off_iso_db`` at 50 MHz and the project's own
       row ``off_isolation`` at -30 dB, every corner.
     - Before the fix it was -6.1 dB at ss_cold. The row now gives
       -42.8 to -38.3 dB (ss_cold the worst).
   * - R12
     - Bias settles long after the gain does.
     - Datasheet figure.
     - Report the time until the supply current stays within 1 % of its
       settled value.
     - The wake bench figure ``bias_ns``.
     - The supply current stays within 1 % of its settled value 26 ns after en
       rises at tt and 286 to 423 ns at the other corners
       (ss_cold the longest), against 713 to 782 ns before the
       bias-settling fix in doc/design_notes.rst.
   * - R13
     - The bandwidth bench had no source capacitance, while the pin table
       allows 2 pF per leg.
     - Costs bandwidth margin.
     - ``bw_2pf_mhz`` in the ac bench (code 15, 2 pF per leg), and the pin
       table states the capacitance at which the row holds.
     - The ac bench.
     - With 2 pF per leg the bandwidth is 211.7 MHz at ss_hot and 223.0 to
       242.5 MHz elsewhere, so the bandwidth row holds with the full 2 pF
       that the pin table allows.
   * - R14
     - A failed analysis inside a deck's loop could be written under the
       next code, because the decks compute from the current plot.
     - Measurement integrity.
     - None needed in the decks. signoff voids a run on any ngspice error.
     - A copy of benches/gain.sp that raises vsup to 40 V with itl1=1 at
       code 7, run once with ``signoff sim`` on a scratch configuration at
       tt.
     - The hazard is real: the copy's gain.dat held code 6's gain again
       under code 7. The run was voided all the same. ngspice reported that
       the operating point failed, signoff printed no figure, and both gain
       rows read "not measured".
   * - R15
     - The array's 27 tails drew 2.7 mA through metal3 and metal4 supply
       wires 0.34 to 0.4 um wide, with the pins at one end. Extracted with
       wire resistance, the array drew 2.07 mA against 2.67 mA at tt, and
       code 15 reached 239 MHz against 273 MHz at ss_hot. Sign-off extracts
       capacitance only and could not see it.
     - Costs 13 % of the bandwidth margin and 23 % of the tail current, and
       every row that follows gm.
     - A vdd and a vss mesh on metal4 and metal5 over every row and column
       of the array, joined at every crossing, with pins on both sides and
       the mirror's ground tied to the array's vss. It is sized by hand for
       at most 2 mV to any tail source at ff_hot (doc/design_notes.rst,
       Supply mesh). Wire resistance on the inputs then still cost 7 % of
       the bandwidth, so each row's inp and inn tracks got a metal5 strap.
     - ``make ir``, which extracts the array with and without wire
       resistance into build/ir and compares supply current and bandwidth.
     - Before the mesh (layout of commit 9854510): -22.6 % in current at tt
       and -12.7 % and -12.4 % in bandwidth at tt and ss_hot. After it
       (``make ir`` on commit 69e7c43): -0.91 %, -2.49 % and -2.39 %,
       inside the 1 % and 3 % limits. The worst tail-source drop at ff_hot
       fell from 21.7 mV to 0.71 mV. The mesh and the straps cost
       capacitance: the capacitance-only bandwidth at ss_hot is 263.2 MHz
       against 273.0 MHz before (``signoff run signoff/napdb_array.toml``),
       and 256.4 MHz with the whole macro extracted
       (``signoff run signoff/napdb_top.toml`` and the sign-off run). The
       mirror's ground is tied into the array's vss spine by a metal4 strap
       of about one square, a few microvolts at 20 uA (doc/design_notes.rst,
       Drawn macro).
   * - R16
     - The datasheet quoted IIP3 and the -40 and -50 dBc tone levels from the
       model, whose IM3 ``make model`` lists as a miss. At code 0, tt, the
       model gave 7.5 dBV where the transistor points give about 1.6 dBV.
     - A datasheet figure 6 dB optimistic.
     - Linearity is quoted from transistor sweeps only (``make swing``), and
       the model's IM3 stays among its misses.
     - ``make swing``, then ``make datasheet``.
     - In doc/datasheet.md, from ``make datasheet`` with the results of
       ``make swing`` and ``make model`` on the whole macro, every
       linearity line and both IM3 plots carry the source mark S
       (transistor sweep) or R (the sign-off run) and no model figure. The
       input IP3 from the transistors' three lowest levels is -0.7 dBV at
       code 0, tt (-1.3 to 0.1 dBV over the corners), against the model's
       7.5 dBV that the datasheet had quoted, and -4.4 dBV at code 15, tt.
       R18 gives the levels.
   * - R17
     - The notes called the gap between an incremental DC gain of 3.22 and an
       AC gain of 3.375 at code 15 unexplained.
     - A false clue in the notes.
     - The two figures were referred to different planes. The notes and the
       model studies now say so.
     - ``signoff sim build/swing/napdb_swing.toml dcgain --corner tt`` (the
       dcgain bench prints both analyses at both planes).
     - 3.2212 from the source EMF and 3.3755 at the pins at tt, code 15,
       the same from the DC sweep and from AC analysis at 1 kHz, with the
       whole macro extracted.
   * - R18
     - At code 15, IM3 goes from -62 dBc at 15 mV per tone to -31.9 dBc at
       30 mV at ss_cold (doc/model/studies.md), and the datasheet gave no
       output level at which the ADC's full scale could be planned.
     - Integration: an ADC full scale set from the gain alone overdrives
       the amplifier.
     - ``make swing`` sweeps the two-tone and a single tone on transistors,
       with the whole macro extracted, at codes 0 and 15 and the four
       corners, and gives the output level per tone at -40 and -50 dBc IM3
       and the output 1 dB compression point. The datasheet's table and
       features carry them.
     - ``make swing`` (``napdb/swing.py``), then ``make datasheet``.
     - On commit 122be20 (build/swing/results.json, 79 minutes with three
       simulations at once): at code 15, -50 dBc holds up to 63 to 90 mV
       per tone at the output (ss_cold the lowest) and -40 dBc up to 80 to
       118 mV. At code 0, 16 to 18 mV and 22 to 27 mV. The single tone
       first expands by up to 2.6 dB at code 15 and compresses by 1 dB
       below its small-signal gain only at 742 to 1132 mV, and at 63 to
       77 mV at code 0, so IM3, not compression, sets the swing.
   * - R19
     - The unit-cell table of the datasheet called the load cell's
       susceptance over omega an output capacitance (negative where the
       switch Ron makes it inductive), gave a third derivative as gm'' in
       the wrong unit and printed gm''', which is zero by symmetry. The
       model's bandwidth, 20 to 30 % above the ac bench, was not among its
       misses.
     - A misleading datasheet.
     - The rows read "Load cell susceptance over omega (fF)" and "gm''
       (mA/V3)", gm''' is gone, and the model's bandwidth is listed as a miss
       where it is more than 10 % off the ac bench. The fixed text is a
       template of its own (``napdb/datasheet_template.md``).
     - ``make datasheet``, and ``tests/test_datasheet.py`` in CI.
     - doc/datasheet.md from ``make datasheet`` on the whole macro's
       sign-off run: the unit-cell table reads "Load cell susceptance over
       omega (fF)" (30.0 fF at tt, -145.7 fF at ss_cold) and "gm''
       (mA/V3)" (-3.6 to -15.6), gm''' is gone, and the model's bandwidth
       stands among its misses at 17 to 27 % above the ac bench.
   * - R20
     - IM3 at code 15 with 15 mV per tone grew as the tones went down in
       frequency, to -47.0 dBc at 1.9 and 2.1 MHz at tt in an independent
       deck and -46.7 dBc at ss_cold in a copy of the twotone bench, while
       the datasheet showed one frequency only.
     - The -50 dBc stretch figure would not hold at low IF.
     - Diagnostic runs (doc/design_notes.rst, IM3 at low IF) found the
       cause: the cells' even-order products appear as common mode at the
       inputs and outputs, whose common-mode loop through Rf has its pole
       below a few MHz, so at low IF they come back through the cells as
       third-order products. Holding both common modes in a diagnostic deck
       took away the frequency dependence and gained about 9 dB. The one
       mend tried, resistive common-mode dividers at the outputs, cost
       15 % of the output and with it the gain-law rows, so none was made.
       ``make swing`` gives IM3 against tone frequency from 1 to 100 MHz at
       codes 0 and 15, tt and ss_cold, with the lowest IF at which -50 dBc
       holds, and the datasheet plots it.
     - ``make swing`` (the frequency study), then ``make datasheet``.
     - The twotone bench, run as the frequency study of ``make swing`` on
       commit 122be20, gives at code 15 -59.0 dBc at 1 MHz, -59.2 dBc at
       2 MHz and -66.1 dBc at 20 MHz at tt, and -56.7, -56.8 and -62.7 dBc
       at ss_cold, with -58.3 and -54.6 dBc at 100 MHz. Code 0 gives -71.1
       to -84.0 dBc. -50 dBc therefore holds from 1 MHz, the lowest centre
       swept, at both codes and both corners. The -47 dBc of the
       independent deck was not reproduced with the twotone bench, whose
       step and settling were each tested ten times finer and longer with
       no change beyond 0.01 dB. The independent deck is not in the
       project, so the difference between the two was not traced.
   * - D1
     - The output common mode is vdd less the PMOS source-gate voltage (0.95
       to 1.66 V over the corners), which an NMOS passive mixer cannot drive
       DC-coupled and which the ADC must accept.
     - Integration, left to the datasheet.
     - The datasheet's application notes give V_cm at each corner and what
       it asks of the ADC and of the source.
     - ``make datasheet`` from the sign-off run (V_cm as the settled input
       common mode of the wake bench).
     - V_cm is 0.941 V (ss_cold) to 1.656 V (ff_hot), and the notes ask for
       a floating source and an ADC that accepts that range or is
       AC-coupled.
   * - D2
     - The input resistance falls tenfold from code 0 to code 15, so by the
       nodal law a source of 300 ohm per leg takes the gain error at ff_hot
       to 0.50 dB and 600 ohm to 0.59 dB.
     - Integration, left to the datasheet.
     - The model sweeps the source from 50 to 1000 ohm per leg at every
       corner, and the datasheet states the resistance at which the gain
       rows hold.
     - ``make model`` (source-resistance study), then ``make datasheet``.
     - The case holds, a little more mildly. At ff_hot the gain error is
       0.494 dB at 368 ohm and 0.542 dB at 514 ohm per leg, and the gain
       rows hold up to about 390 ohm per leg at every corner. At 1000 ohm
       the error is 0.58 to 0.66 dB and the span 16.6 to 17.4 dB.
   * - D3
     - Start-up without its 1 us ramp, step_sigma claimed at ss_cold,
       headlines beyond four corners.
     - Misleads an integrator.
     - README and datasheet name each condition.
     - ``make model``; doc/design_notes.rst, Crossings.
     - 0.0570 dB at ss_cold; 65.6 ns, -57.4 dBc at a crossing.
   * - E1
     - A loop that reads hi and lo once an update hunts on a two-tone. At 19
       and 21 MHz (a 500 ns envelope) against 400 ns updates, a behavioural
       loop with a 290 ns detector stepped at 32 of 40 updates over codes 6
       to 8, and settled never rose.
     - Blocks the closed loop for anything but a sine.
     - hi and lo are read on every clock. An update steps down on hi at any
       of its 8 clocks and up only on lo at all 8, and the window is at
       least 3.5 dB wide.
     - The ``agc`` bench (a two-tone envelope from codes 0 and 15), then the
       ``loop`` bench on transistors (19 and 21 MHz from reset) and
       ``loop_sine``.
     - The ``agc`` bench's two-tone cases settle with no step in the next
       40 updates, with lo read on 152 to 203 of their clocks. On
       transistors the two-tone climbs ten codes from reset and settled
       rises after 16.15 updates (row loop_settle, at most 17) at code 10,
       with the output at 72.1 mV peak, inside the window of 62.8 to
       98.4 mV, and no step after it (row loop_steps). The sine settles
       after 10.15 updates and again 12.40 updates after a 10 dB step down,
       with no step after either. The detector's window is 3.86 dB
       (row rssi_window).
   * - E2
     - Power-down and wake-up drive the loop. At ss_cold, code 7, the
       outputs sit 0.55 V above V_cm while off, a stand-in detector read
       475 mV for 2.5 us after wake against a 12 mV threshold, and the code
       walked from 7 to 1. A clock running inside the macro while off costs
       about 1 uA per 25 fF at ff_hot.
     - Breaks wake-up with the loop on, risks off_current.
     - en goes into the logic, which freezes the code while en is low and
       makes no step in the first two updates after en rises. While en is
       low the detector forces hi and lo low, ties its hold capacitor and
       replicas to vss and stops its clock inside.
     - The ``agc`` bench (en toggles, hi forced after wake), ``loop_wake`` on
       transistors, and ``off_ua`` of the ``rssi`` bench with the clock
       running.
     - ``loop_wake`` first failed: the detector's threshold mirror took about
       1 us to wake, hi held for 1.1 us after en rose, and the loop stepped
       from code 8 to 7 (doc/design_notes.rst, RSSI detector, "Threshold
       mirror slow to wake"). With the mirror mended, the code stays at 8
       over 2 us of power-down (row loop_wake_code) and the gain is back
       within 0.2 dB 54.3 ns after en rises (row loop_wake_time, at most
       250 ns). The detector draws 0.0033 uA with en low and the clock
       running (row rssi_off, at most 0.2 uA at tt; ff_hot is not run yet).
   * - E3
     - A source follower on the outputs gives only a few mV, so offset and
       loading conflict, and it reads power rather than peak. The stand-in
       gave 5.1 and 12.2 mV for 31.5 and 50 mV per side at ss_cold, and a
       two-tone of the same peak read 6.4 mV, so the loop would let it rise
       3 dB.
     - Blocks the window and offset budgets.
     - A preamplifier of gain 5 to 10 ahead of a full-wave detector, an
       offset budget over the whole chain, up to 150 fF per output, the
       window checked with a two-tone of the same peak, and PMOS-input
       comparators.
     - ``rssi`` bench (thresholds for a sine and a two-tone, input
       capacitance) and ``rssi_bw`` (the amplifier's bandwidth with the
       detector on its outputs). The offset over mismatch samples is not run
       yet.
     - The preamplifier's gain is 7.6. A two-tone reaches each threshold at
       a peak 0.6 dB above a sine's (105.6 against 98.4 mV, 67.7 against
       63.1 mV), against the 3 dB of the stand-in. The input capacitance is
       145.8 fF per output (row rssi_load, at most 150 fF), and the
       amplifier's bandwidth at code 15 falls from 277.8 to 268.6 MHz at tt
       with the detector on. The offset estimated by hand is 2.4 mV sigma,
       1.0 dB of the lower threshold at 3 sigma against 0.5 dB, so the
       budget is expected to fail. The ripple at 10 MHz is 0.90 dB against
       0.5 dB (row rssi_ripple, in signoff/pending).
   * - E4
     - A mirror row at 3 % of five times ibias in circuit fails at ss_cold,
       because the unit tail carries 94.2 uA (-5.8 %) at its real Vds of
       0.211 V and 100.5 uA with its drain at vbn.
     - Would have locked a failing row.
     - The mirror's matching is judged with the tail's drain held at vbn,
       and the in-circuit current is reported as a figure.
     - ``signoff run signoff/napdb_mirror.toml`` at every corner, and the
       cell bench's tail current.
     - The row mirror_ratio holds within 0.49 % at worst (ss_cold). The
       unit tail in circuit carries 93.9 uA at ss_cold against 98.9 uA at
       tt (``signoff sim signoff/napdb.toml cell``, doc/design_notes.rst,
       Unit cell).
   * - E5
     - settled rises at the ends of the range while the output is outside
       the window. An EMF above about 309 mV at code 0 holds hi with no step
       possible, and one below about 19.6 mV at code 15 holds lo.
     - Wrong signal strength at both ends, and a bench that passes it.
     - settled rises only after 4 updates that call for no step, and the
       over and under flags mark the two ends.
     - The ``agc`` bench, with inputs beyond both ends of the range.
     - An input too large walks the code to 0 with over set and settled
       low, and one too small walks it to 15 with under set and settled low
       (``agc`` bench, failures = 0 in 141 checks). The loop benches end
       with over and under low. The ends are not run on transistors yet.
