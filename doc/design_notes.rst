napdb design notes
==================

These notes give the reasons behind the first-cut sizes and keep every design
failure met so far, with its cause and fix. Every figure names the run that
made it. ``signoff sim`` runs are on the schematic with estimated wire loads
(``cells/napdb_wires.spice``), at the corners of
``signoff/napdb.limits.toml``.

Unit cell
---------

Each cell is an inverter-based differential pair with adaptive biasing, after
"A high-linearity, low-noise, small-size programmable gain amplifier based on
an inverter-based differential pair with adaptive biasing and a
reconfiguration technique" (Sections II and IV). The NMOS pair shares a tail,
the PMOS pair is pseudo-differential, and two series stacks of NMOS devices
between vdd and the common source take part of the tail current. The lower
device of each stack matches the pair (K5,6 = K1,2) and sits in triode at
rest, and the upper one is 1.1 times wider (alpha = 1.1) and stays saturated.
A large input cuts one stack off, so the pair receives more current just as
its gm would fall. Four transmission gates put the cell's gates on the array
input (``a`` high) or on its own outputs (``a`` low), and a 200 kohm
res_high_po from each output to its own gate sets the common mode.

The table is the design bench, ``signoff sim signoff/napdb.toml cell --corner
CORNER`` (also ``make cell``). gm and gds are per side, in Gm mode, at 10 MHz.

=============== ======= ======= ======= =======
Figure          tt      ss_cold ss_hot  ff_hot
=============== ======= ======= ======= =======
V_cm (V)        1.319   0.951   1.132   1.664
gm_u (uS)       529     586     470     477
gds_u (uS)      29.2    33.1    26.9    38.7
tail (uA)       59.5    56.9    58.9    60.7
tail margin (mV) 470    132     271     783
switch Ron (ohm) 939    2971    1560    665
=============== ======= ======= ======= =======

V_cm is vdd less the PMOS source-gate voltage, so it moves from 0.95 V to
1.66 V over the corners. The ADC that follows must accept that range. The
stack is tightest at ss_cold, where the tail still has 132 mV above its
Vdsat.

Gain-law centring
-----------------

The array holds 15 switched cells (1, 2, 4 and 8 on g0 to g3), N_in = 7 input
null cells and N_load = 5 load null cells, 27 cells in all. The gain is

  A(c) = (c + N_in)(1 - x) / (15 - c + N_load + k_gds + (c + N_in) x)

with x = 1 / (gm_u Rf) and k_gds = 27 gds_u / gm_u, divided at the input by
the source resistance against Rf's Miller resistance, Rf / ((c + N_in)(1 + A))
per side. From the cell bench above, k_gds is 1.49 (tt), 1.53 (ss_cold), 1.55
(ss_hot) and 2.19 (ff_hot), so N_load + k_gds runs from 6.49 to 7.19. The
gain bench fits N_load + k to the gains at the pins (``nk_fit``) and finds
6.49, 6.53, 6.55 and 7.19 in the same ``signoff run``, which confirms the
cell figures.

The nodal law was swept over N_in, N_load and Rf with gm_u near 0.5 mS.
N_in = 7 gives its lowest law error, 0.34 dB, for N_load + k near 6.4 with Rf
= 200 kohm, and the error grows on either side. N_in = 8 keeps the error
nearer 0.3 dB but leaves the span within a few tenths of a dB of 18 dB at
ff_hot. N_in = 7, N_load = 5 and Rf = 200 kohm were chosen. The ``signoff
run`` of the same tree gives a gain error of 0.35 dB at tt, ss_cold and
ss_hot and 0.40 dB at ff_hot, and a span from 19.36 dB (ff_hot) to 19.97 dB
(tt). ff_hot lies above the plan's 0.35 dB law budget because its PMOS
output conductance raises k_gds by about 0.65. Mismatch at every corner is
therefore a row of the project's own (``gain_error_mismatch_corners``),
whose worst sample is 0.42 dB at ff_hot.

Power-down and wake-up
----------------------

While ``en`` is low the footers open and the mirror stays biased. The PMOS
devices still pull every array node towards vdd, so the power-down block
does not try to hold V_cm. It ties inp, inn, outp and outn together, and keeps
them tied for 35 to 65 ns after ``en`` rises, through an RC delay (a
res_high_po of about 150 kohm and a 290 fF MIM capacitor into two inverters).
The running array then pulls the inputs and their 2 pF of source capacitance
down through the ties rather than through Rf / N_in. A MOS capacitor from
``enb`` to ``vbn`` returns the charge that the tails take from ``vbn`` as they
leave triode at wake-up.

The footers sit between the pair's common source and the tail drains, so
every tail source is at vss like the mirror diode's, and the mirror needs no
footer twin.

Design failures
---------------

Null counts from the plan's window
  N_in = 8, N_load = 5 and Rf = 300 kohm, read from the plan's window at
  gm_u = 0.3 mS, gave a gain error of 0.47 dB at tt (scratch AC deck of the
  top, 20 MHz). Cause: the cell's gm_u is near 0.5 mS and k_gds near 1.5, so
  N_load + k sat below the window for N_in = 8. N_in = 8 with N_load = 6 gave
  0.29 dB but a span of 18.03 dB at ff_hot. Fix: the nodal sweep above, which
  chose N_in = 7, N_load = 5 and Rf = 200 kohm.

Footer under the tail
  With the footer between the tail source and vss, the tail sources floated
  to 0.48 V while off (ss_cold). At wake-up the tails' gate charge pulled
  ``vbn`` down by 206 mV, which took about 300 ns to recover, and wake-up was
  377 ns at ss_cold, code 0, whatever the common-mode scheme. Fix: the footer
  moved above the tail, which stays in triode while off. The kick changed sign
  and fell to 80 to 114 mV.

Remaining vbn kick
  The tails' channel charge as they leave triode still kicked ``vbn`` by 80 to
  114 mV. A 134 fF MIM capacitor from ``enb`` cancelled it at ss_cold only and
  left 14 mV at tt and 26 mV at ff_hot after 20 ns, because the tails'
  charge follows their overdrive. Fix: a 13 by 13 um nfet_01v8 whose channel
  forms on ``vbn`` when ``enb`` falls, which tracks the overdrive and leaves at
  most 8 mV at every corner after 5 ns.

Common-mode hold by replica
  A replica of the cell's self-biased inverter cannot sink what the array's
  PMOS devices source once the footers open. With the replica (1/16 of a tail
  finger) the inputs sat 333 mV above V_cm and wake-up at code 0 took 257 ns
  at ss_cold, against 295 ns with no hold at all and 27 ns with the ties held
  past wake-up (scratch transients of the top at ss_cold, 100 ns off and up
  to 1.5 us on). Releasing the ties as the footers close left the same slow
  settling through Rf / N_in. Fix: the tie-and-delay scheme above, with no
  replica.

Leakage of short PMOS devices
  pfet_01v8 at L 0.15 um leaks 45 to 57 nA/um at ff_hot. The enable buffer's
  8 um PMOS drew 0.36 uA, and the off current was 1.21 uA, with a further
  37 nA in each cell's switch inverter whose ``a`` is high. Fix: L 0.25 um for
  the buffer's output PMOS, the delay inverter's PMOS and the cells' switch
  inverters. The off current at ff_hot is now 0.0067 uA (``signoff sim
  signoff/napdb.toml wake --corner ff_hot``).

Delay inverter trip point
  L 0.25 um on the delay inverter's PMOS lowered its trip point, and wake-up
  at ss_cold grew from 57 ns to 76 ns. Fix: the PMOS widened to 1.26 um and
  the delay resistor shortened to about 150 kohm, which brought it back to
  63 ns.

Long two-tone transient
  The first two-tone deck used a 20 ps step and took 340 CPU seconds, near the
  5 minute bench limit. A 0.2 ns step gives the same IM3 within 0.02 dB
  (halving the step and tightening reltol to 1e-5 moved it by at most
  0.02 dB at tt and ff_hot) and takes 36 CPU seconds at tt.

Switch on-resistance
  The transmission gates are 4 um lvt NMOS and 6 um lvt PMOS. Their Ron is
  2971 ohm at ss_cold and 1560 ohm at ss_hot, above the plan's budgets of
  1 / (2 gm_u) (850 ohm) and 600 ohm. By hand estimate, larger gates would add
  about 0.5 pF to each output at code 15 and take the bandwidth at ss_hot from
  311 MHz to near 220 MHz. The rows that the budget protects are met with margin: the
  peaking is at most 0.015 dB at codes 0 and 15 and the noise is
  3.18 nV/rtHz at ss_hot (``signoff run``). The gates stay small, and this is
  kept as an open design budget, not a failure of a row.

Crossings
---------

Each block's shortest benches (cell, gain, ac, twotone, wake, startup) were
run once outside CI at the crossings, with ``make BENCH CORNER=... VDD=...
TEMP=... RES=...``. Every binding row holds at each of them.

=================== ======== ======= ====== ======== ========= ========
Crossing            err (dB) span    bw     im3      wake (ns) start-up
                             (dB)    (MHz)  (dBc)              (ns)
=================== ======== ======= ====== ======== ========= ========
ss 1.98 V -40 C     0.406    20.21   367    -46.4    56.2      249
ss 1.62 V -40 C,    0.360    19.68   411    -50.2    37.3      196
res and cap low
ff 1.62 V 85 C      0.405    19.30   341    -69.1    43.6      174
ff 1.98 V 85 C,     0.378    19.54   333    -65.4    65.5      228
res and cap high
=================== ======== ======= ====== ======== ========= ========

The off current is at most 0.0067 uA and the peaking at most 0.013 dB at
these crossings. The stretch IM3 row (-50 dBc) is missed at ss 1.98 V -40 C.
