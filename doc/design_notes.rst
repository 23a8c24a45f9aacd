napdb design notes
==================

These notes give the reasons behind the sizes and keep every design failure
met so far, with its cause and fix. Every figure names the run that made it.
Since the gain array was drawn, ``signoff sim signoff/napdb.toml`` and
``signoff run`` simulate it from its extracted layout, with the mirror and
the power-down block as schematics, at the corners of
``signoff/napdb.limits.toml``. Figures from before the layout existed say so.
They were taken on the schematic array with estimated wire loads.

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
res_high_po_0p35 from each output to its own gate sets the common mode. Each
tail carries 100 uA, five times ibias, because the cell-to-cell gm mismatch
falls with current (see Mismatch below).

The table is the design bench, ``signoff sim signoff/napdb.toml cell --corner
CORNER`` (also ``make cell``). gm and gds are per side, in Gm mode, at 10 MHz.

================ ======= ======= ======= =======
Figure           tt      ss_cold ss_hot  ff_hot
================ ======= ======= ======= =======
V_cm (V)         1.309   0.941   1.123   1.656
gm_u (uS)        813     903     723     738
gds_u (uS)       45.7    52.5    42.1    56.4
tail (uA)        98.9    93.9    97.7    101.1
tail margin (mV) 418     90      213     724
footer drop (mV) 39.6    23.5    50.1    63.7
switch Ron (ohm) 952     3125    1587    669
================ ======= ======= ======= =======

V_cm is vdd less the PMOS source-gate voltage, so it moves from 0.94 V to
1.66 V over the corners. The ADC that follows must accept that range. The
stack is tightest at ss_cold, where the tail still has 90 mV above its
Vdsat. The footer drops more than the plan's 20 mV at tt and the hot
corners, where the tail has 213 mV or more to spare, so it was left at
4.2 um.

Mismatch
--------

The code 7 to 8 step follows the unit cells' gm mismatch. With 60 uA tails
its sigma over 300 samples at tt was 0.057 dB, against the specification's
stretch 0.05 dB. The cell bench carries a second Gm cell on the same gates,
so that the difference of the two (over root 2) gives the cell-to-cell part
alone, without the mirror and V_cm that every cell shares. The split below
comes from 300 samples at tt of that bench in a scratch configuration that
adds sigma rows on its figures, first on the whole cell and then with the
mismatch of every device group but one removed (``mult=1e8`` on the others,
which in the kit's models scales only the mismatch term). These runs were
made on the first-cut cell, before the layout existed.

=============================== =========================
Part                            cell-to-cell gm sigma (%)
=============================== =========================
whole cell                      1.19
tail alone                      0.49
PMOS pair alone                 0.66
NMOS pair alone                 0.76
adaptive-bias stacks alone      0.49
switches, inverter and footer   0.004
=============================== =========================

The tail is not the main part. A tail four times larger in area left 1.13 %,
and changing the pair's width at fixed current barely moved it, because the
pair, the stacks and the PMOS devices are fixed at L 0.35 um and sit in
moderate to strong inversion. More current per cell does move it. Two sizing
attempts were recorded, each run at every corner on the gain, ac, twotone,
wake and startup benches, on noise at ss_hot, and with 300 samples of the
cell and gain benches at tt (schematic array with estimated wire loads).

=========================== ======================= =======================
Figure                      attempt 1 (built)       attempt 2
=========================== ======================= =======================
tail                        100 uA, W 52.5 L 1.5    80 uA, W 42 L 1.5
pair, stacks, PMOS width    7.5, 8.25, 13.3 um      6, 6.6, 10.6 um
cell-to-cell gm sigma       0.90 %                  0.99 %
step sigma, 300 samples     0.040 dB                0.044 dB
IM3 at ss_cold              -60.8 dBc               -61.1 dBc
bandwidth at ss_hot         397 MHz                 393 MHz
wake, worst corner          45.6 ns                 160.1 ns
active power at tt          4.89 mW                 3.90 mW
=========================== ======================= =======================

Attempt 1 was kept, because its step sigma is inside the plan's 0.04 dB and
it leaves the most bandwidth for the extracted layout. Its active power is
above the plan's 4.0 mW budget and inside the specification's 6.5 mW. The
PMOS width moves in step with the pair current, so V_cm stays at 1.31 V at
tt. IM3 at ss_cold improved with it, because it follows the pair's inversion
level there rather than the tail.

Shunt resistor
--------------

Each Rf is drawn by the kit's generator as one sky130_fd_pr__res_high_po_0p35
snake of eight 25.41 um segments at w 0.35 um. Magic extracts it as one
res_high_po_0p35 of l = 200.03 um, because the seven turns take 3.25 um off
the drawn 203.28 um, and the schematics name that device and length. In this
kit res_high_po_0p35 calls the generic res_high_po at w 0.35, so the name
costs nothing in value. The extracted length gives 199.95 kohm at tt (an
ngspice run with the sign-off run's tt models), the value that the law was
centred on.

Note that the extracted length does not follow the drawn one smoothly.
Segments on a 0.01 um grid lose 3.25 um in all, and segments at odd
multiples of 0.005 um lose 2.55 um, so the layout script rounds the segment
length to 0.01 um. Eight separate straight segments strapped on metal would
extract as eight devices at their drawn length, and each then adds its own
contact heads, so one line of their total length simulates 3.4 % low.

Gain-law centring
-----------------

The array holds 15 switched cells (1, 2, 4 and 8 on g0 to g3), N_in = 7 input
null cells and N_load = 5 load null cells, 27 cells in all. The gain is

  A(c) = (c + N_in)(1 - x) / (15 - c + N_load + k_gds + (c + N_in) x)

with x = 1 / (gm_u Rf) and k_gds = 27 gds_u / gm_u, divided at the input by
the source resistance against Rf's Miller resistance, Rf / ((c + N_in)(1 + A))
per side. From the cell bench above, k_gds is 1.52 (tt), 1.57 (ss_cold),
1.57 (ss_hot) and 2.07 (ff_hot). The gain bench fits N_load + k to the gains
at the pins (``nk_fit``) and finds 6.52, 6.57, 6.57 and 7.07 in the sign-off
run, which agrees with the cell figures.

The nodal law was swept over N_in, N_load and Rf on the first cut, with gm_u
near 0.5 mS. N_in = 7 gives its lowest law error, 0.34 dB, for N_load + k
near 6.4 with Rf = 200 kohm, and the error grows on either side. N_in = 8
keeps the error nearer 0.3 dB but leaves the span within a few tenths of a dB
of 18 dB at ff_hot. N_in = 7, N_load = 5 and Rf = 200 kohm were chosen, and
the larger tails of attempt 1 did not move the law enough to re-centre it.
The sign-off run gives a gain error of 0.34 to 0.35 dB at tt, ss_cold and
ss_hot and 0.39 dB at ff_hot, and a span from 19.45 dB (ff_hot) to 19.94 dB
(tt). ff_hot lies above the plan's 0.35 dB law budget because its PMOS
output conductance raises k_gds by about 0.5. Mismatch at every corner is
therefore a row of the project's own (``gain_error_mismatch_corners``),
whose worst sample is 0.41 dB at ff_hot.

Power-down and wake-up
----------------------

While ``en`` is low the footers open and the mirror stays biased. The PMOS
devices still pull every array node towards vdd, so the power-down block
does not try to hold V_cm. Two PMOS devices gated by ``en_x`` short inp to
inn and outp to outn, so that the outputs carry no signal (at least 38.3 dB
below the source EMF at 50 MHz in the sign-off run). When ``en`` rises, the
four signal nodes are tied together through an RC delay of about 150 kohm
(res_high_po) and 290 fF (MIM) into two inverters, gated with ``en_x``. The
hold lasts from 34 ns at ff_hot to 62 ns at ss_cold in a scratch deck of the
schematic power-down block alone, and from 38.9 to 77.7 ns drawn and
extracted (Drawn mirror and power-down block). The running array then pulls the inputs and their 2 pF
of source capacitance down through the ties rather than through Rf / N_in.
A PMOS on the delay node charges it to vdd within 6 ns of ``en`` falling, so
the hold is whole however short the off time was.

The tails give channel charge back to ``vbn`` as they leave triode at wake.
A 32 by 20 um nfet_01v8 from ``enb`` takes up about as much when its channel
forms. The mirror's filter on ``vbn`` (3.5 kohm into about 18 pF of gates)
sets how fast the rest of the kick settles.

The footers sit between the pair's common source and the tail drains, so
every tail source is at vss like the mirror diode's, and the mirror needs no
footer twin.

Drawn array
-----------

The array is drawn by ``layout/napdb_array.tcl`` (``make layout``) from the
kit's device generators. The unit cell is drawn once as two mirrored halves
about a channel of horizontal tracks: side A (ga, outn, inp) below it and
side B (gb, outp, inn) above it, each half with its own Rf beside its device
row and its own supply tracks. The outputs are the tracks nearest the
devices, and no input runs beside the opposite output. The cells sit in a
grid of 3 rows by 11 columns, with a dummy cell (shorted devices, which LVS
drops) at both ends of every row. The mode lanes g0 to g3, vdd and vss run
vertically on metal4, and each column carries only the lanes of its own
cells. A substrate ring surrounds the array.

=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ===
row  0    1    2    3    4    5    6    7    8    9  10
=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ===
2   d    i    g3   l    g2   g1   g3   i    g3   i   d
1   d    l    g3   g2   i    g0   l    g2   g3   l   d
0   d    i    g3   i    g3   g1   g2   l    g3   i   d
=== ==== ==== ==== ==== ==== ==== ==== ==== ==== ===

Here i is an input null cell, l a load null cell and d a dummy. g0 sits at
the centre, and g1, g2 and g3 are symmetric about it. Exact common centroid
is impossible with the odd groups, so the input null cells sit 0.14 of a
column left of the centre and the load null cells 0.20 of a column right of
it, both on the centre row. For a linear gm gradient of 1 % across the
active cells, the nodal law (c + N_in) / (15 - c + N_load + k) with k = 1.5,
summed cell by cell, moves the gain by at most 2.2 mdB along x (2.06 mdB at
code 0, 1.52 mdB at code 7, 2.16 mdB at code 15) and by nothing along y.

The sign-off run of ``signoff/napdb_array.toml`` on the layout of commit
290af7c gives an area of 85,951 um2 (433.3 by 198.4 um, cells of 39.0 by
62.6 um) and 7.66 pF of wiring capacitance in all, most of it on the supply
mesh of the next section. The array bench, code 15 from the source EMF with
the extracted array, gives 263.2 MHz at ss_hot, the worst corner, and
310.7 MHz at best. Before the mesh, the run on commit b95c836 gave 5.9 pF
and 273.1 MHz.
A sensitivity run on an earlier drawing showed that the output wiring and the
couplings from ga and gb to the outputs set the bandwidth, so the floorplan
keeps those nets short and apart. Rf and the matched devices of the two
halves line up in x. The inverter and footer sit on side A and the tail on
side B, so the residual ga to gb wiring differs by about 1.6 %.

The unit cell is no longer in the configuration's cell list, but
``signoff sim --schematic`` still finds it, because the schematic list names
``cells/napdb_cell.spice`` beside each block's own file. The run
``signoff sim signoff/napdb.toml ac --corner tt --schematic`` simulated the
schematic array of 27 napdb_cell instances and gave 427.3 MHz at code 15,
against 297.6 MHz with the extracted array in the sign-off run. The array's
wiring therefore costs about 30 % of the bandwidth at tt.

Supply mesh
-----------

The array's 27 tails draw 2.72 mA at ff_hot, and vdd and vss reach every
device through a mesh on metal4 and metal5 that ``layout/napdb_array.tcl``
draws over the cells.

- metal5 stripes run the full width of the array. A vss stripe 26.6 um wide
  lies over each boundary between rows, where it covers the Rf band of the
  row above and the far half of the tails of the row below. The stripes at
  the bottom and top edges are 13.3 um wide. A vdd stripe 4.8 um wide lies
  over the middle tracks of each row's channel (en_x to vbn).
- metal4 spines over the two dummy columns join every stripe of their net,
  vss (23.5 um) at the outer edge and vdd (8.84 um) inside it.
- In every active column, metal4 columns 0.4 um wide run the full height,
  vdd on the adaptive-bias drain and on the PMOS pair's source, and vss on
  the tail's middle source. Each column widens to a 1.6 um pad with via4 at
  every stripe of its net and with via3 at every supply track of its net.
- Each tail is tapped from the vss stripe over it by four metal3 bars across
  its fingers, with via1 and via2 on every source stripe, and a metal4 pad
  7.76 um wide that carries 32 via3 and 8 via4.

No supply stripe covers a signal track. The metal3 header lines for vdd and
vss above the array still join the supply lanes, but carry no pin.

The supply pins sit at mid-height on both edges, in the array's own frame,
whose cells start at the origin. vdd is on metal5 because the vss spine lies
between the vdd spine and the edge on metal4.

===== ====== ====================== ============== =============
Pin   Layer  Label area x (um)      y (um)         Centre (um)
===== ====== ====================== ============== =============
vss   metal4 0.50 to 2.10           91.47 to 96.27 1.30, 93.87
vss   metal4 426.79 to 428.39       91.47 to 96.27 427.59, 93.87
vdd   metal5 0.50 to 2.10           91.47 to 96.27 1.30, 93.87
vdd   metal5 426.79 to 428.39       91.47 to 96.27 427.59, 93.87
===== ====== ====================== ============== =============

The signal labels keep their places. The array's outline, with its
substrate ring, runs from (-2.21, -2.21) to (431.10, 196.15). The level
above must keep metal4 and metal5 clear over the cells and the header, from
(0, 0) to (428.89, 193.93), apart from its joins at these pins, a metal5
tie to the bottom vss stripe and its metal4 risers to the six signal
straps. The risers enter the dummy columns
from the bottom edge, below each strap's lowest end, between x = 33.5 and
39.0 um on the left and 389.9 and 395.4 um on the right. It must join both
sides of each supply, because the hand figures below assume it. The
mirror's ground can be tied to the bottom vss stripe, which spans the whole
width from y = 0 to 13.3 um and carries no tail current of its own.

Drop by hand
~~~~~~~~~~~~

The mesh is sized for at most 2 mV from the pins to any tail source at
ff_hot. The figures use the kit's sheet and via resistances from the
SkyWater SKY130 Process Design Rules, "Parasitic Layout Extraction", section
"Resistance Values" (metal5 there is 29 mohm per square, and the kit's
technology LEF gives 28.5). The DC limits are the ``DCCURRENTDENSITY
AVERAGE`` entries (Iavg_max at Tj = 90 C) of the met1 to met5 and mcon to
via4 sections of the kit's technology LEF for sky130A,
``libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``.

====== ===================== ================ ==================================== ===========
Layer  Resistance            DC limit         Largest use in the array             Use / limit
====== ===================== ================ ==================================== ===========
metal1 0.125 ohm/sq          2.8 mA/um        tail source stripe, 0.23 um, 40 uA   6 %
metal2 0.125 ohm/sq          2.8 mA/um        device column, 0.26 um, 40 uA        6 %
metal3 0.047 ohm/sq          6.8 mA/um        supply track, 0.34 um, 50 uA         2 %
metal4 0.047 ohm/sq          6.8 mA/um        vss column with its three tails,     11 %
                                              0.4 um, 0.30 mA
metal5 0.0285 ohm/sq         10.17 mA/um      vdd stripe, 4.8 um, 0.45 mA          1 %
mcon   9.3 ohm               0.36 mA per via  inside the kit's devices, under      under 11 %
                                              40 uA per stripe
via1   4.5 ohm               0.29 mA per via  one via on a device column, 40 uA    14 %
via2   3.41 ohm              0.48 mA per via  one via on a device column, 40 uA    8 %
via3   3.41 ohm              0.48 mA per via  column pad, three vias, 25 uA        2 %
via4   0.38 ohm              2.49 mA per via  column pad, two vias, 50 uA          1 %
====== ===================== ================ ==================================== ===========

A stripe fed from both ends drops the sheet resistance over its width times
the sum, over each segment from the feed to the middle, of the segment's
length and the number of loads beyond it, times the current of one load. The
worst tail is the middle one of the top row, whose stripe is the narrow one
at the edge.

================================= =================================== ========= =========
Path to the worst tail source     Geometry                            Current   Drop (mV)
================================= =================================== ========= =========
vss spine, pin to the top stripe  23.5 um wide, 18.0 um then 36.0 um  0.91 mA,  0.065
                                                                      0.45 mA
top vss stripe, spine to middle   13.3 um wide, 477.8 um of segment   100.7 uA  0.103
                                  length times loads                  per tail
tail tap                          8 via4, metal4 pad, 32 via3,        100.7 uA  0.084
                                  12 via2, 12 via1
total                                                                           0.25
================================= =================================== ========= =========

The vdd side drops 0.145 mV along its spine (8.84 um wide, 60.2 um to the
top row's stripe, 0.45 mA), 0.264 mV along the vdd stripe (4.8 um wide, 18
columns of 50 uA) and 0.074 mV through a column (two via4, 1.2 um of
column and three via3), 0.48 mV in all to the cells' supply tracks. With
only one side joined the worst tail would sit about 0.6 mV from its pin.

Wire resistance study
~~~~~~~~~~~~~~~~~~~~~

``make ir`` extracts the array twice, with capacitance only and with wire
resistance, simulates the operating point and a 40-point AC sweep of
``benches/ir.sp`` on each, and reads the drop from the pins to every tail
source and every vdd terminal of the resistive netlist at each corner. The
mesh is good when wire resistance moves the supply current by at most 1 %
and the bandwidth by at most 3 %. The run of ``make ir`` on commit 69e7c43
(layout of 290af7c) gave the After columns, and the same study on the
layout of commit 9854510, with the ``napdb/ir.py``, ``napdb/drop.py`` and
``benches/ir.sp`` of commit 69e7c43, gave the Before columns. ``make ir``
again on commit 122be20, with the whole macro merged and the array's layout
unchanged, gave the same drops and megahertz figures, with changes of
-0.91 %, -2.48 % and -2.38 %, which differ from the After column only below
the printed digits of the bandwidth, in 2.4 minutes.

========================= ======= ====== ====== ======= ====== ====== =======
Figure                    Corner  Before                After
------------------------- ------- --------------------- ---------------------
\                                 C only RC     Change  C only RC     Change
========================= ======= ====== ====== ======= ====== ====== =======
supply current (mA)       tt      2.670  2.067  -22.6 % 2.670  2.645  -0.91 %
bandwidth, code 15 (MHz)  tt      297.7  259.9  -12.7 % 285.5  278.4  -2.49 %
bandwidth, code 15 (MHz)  ss_hot  273.0  239.3  -12.4 % 263.2  256.9  -2.39 %
========================= ======= ====== ====== ======= ====== ====== =======

====== ============= ============= ============= ============= =============
Corner Tail worst    Tail mean     vdd worst     vdd mean      Tail worst
       (mV)          (mV)          (mV)          (mV)          before (mV)
====== ============= ============= ============= ============= =============
tt     0.688         0.571         2.403         1.927         20.81
ss_hot 0.677         0.563         2.367         1.898         21.04
ff_hot 0.707         0.587         2.477         1.979         21.74
====== ============= ============= ============= ============= =============

The extracted drops lie above the hand figures for two reasons. They count
the li1 and contacts inside each device, which the mirror diode will share
once it is drawn as a tail finger, and the netlist has one port for each
supply, so the bench feeds each net at one pin. The vdd drop moves only
V_cm. The remaining 0.91 % of current follows the tail-source drop
through the tails' gm.

Input strips
~~~~~~~~~~~~

With the supply mesh alone (layout of commit a1edcff), wire resistance still
cut the bandwidth at code 15 from 293.9 to 273.1 MHz at tt and from 269.7 to
251.7 MHz at ss_hot, with the current within 0.91 %. The inputs caused it.
Each input is fed at one end through the source's 100 ohm, over a 0.34 um
metal4 strap up the rows and 0.34 um metal3 tracks 350 um long.
The same study with every resistor of inp and inn nulled (``python3 -m
napdb.ir --null inp,inn`` on that layout) gave 291.2 MHz at tt and
267.3 MHz at ss_hot, within 1 % of the capacitance-only figures. Each row's inp and inn tracks therefore have a metal5
strip 1.6 um wide over them, dropped to the track through a 1.6 um metal4
pad (via4 and three via3) between the metal4 columns of every cell, and the
input straps are 2 um wide, with via4 up to each row's strip. The vdd
stripe was narrowed from 6.8 to 4.8 um to keep metal5 spacing from the
strips. The strips add capacitance to the inputs, which lowers the
capacitance-only bandwidth at ss_hot from 269.7 to 263.2 MHz. The figure
with wire resistance, the one that the silicon will show, rises from 251.7
to 256.9 MHz. The narrower vdd stripe raised the worst vdd drop at ff_hot
from 2.03 to 2.48 mV, which only moves V_cm.

The mesh and the strips leave the gain law alone. ``signoff sim
signoff/napdb.toml gain ac --samples 0`` on commit e6c746f gave a gain error
of 0.388 dB and a span of 19.45 dB at ff_hot, the figures of the sign-off run
before the mesh. The bandwidth row reads 263.2 MHz at ss_hot, and 216.2 MHz
with 2 pF per input leg (``bw_2pf_mhz``), against 223.9 MHz before, both
with the array alone extracted. With the whole macro extracted they are
256.4 and 211.7 MHz (Drawn macro).

Drawn mirror and power-down block
---------------------------------

``layout/napdb_mirror.tcl`` draws the reference diode as one tail finger,
with the kit generator's settings of the array's tails (W 10.5 um, L 1.5 um,
the same orientation), so that the diode and the 135 tail fingers see the
same gate and diffusion shapes. The vbn filter resistor is drawn straight,
so that it extracts at its drawn length, and the block has a metal4 landing
4 um wide for its ground, which the macro ties into the array's vss spine
(Drawn macro, below). The block covers 183.2 um2.

``layout/napdb_pd.tcl`` draws the enable buffer, the delay resistor (folded
in eight segments, drawn 3.25 um longer to make up for the turns, as Rf is
in the array), the MIM capacitor, the hold gate and the ties. The ties and
shorts of the inp and inn side are the mirror image of those of the outp and
outn side about the block's axis, and each device that joins the two sides
is split into two halves, one on each side. The four signal tracks run the
full width between the two supplies, so each pair sees the same neighbours.
The kick device sits beside the vbn pin. The block covers 3,186 um2.

Each block has a configuration of its own with one row of the project's:

- ``signoff/napdb_mirror.toml``, row ``mirror_ratio``: a unit tail on vbn
  with its drain held at vbn carries five times ibias within 3 %. The run
  ``signoff sim signoff/napdb_mirror.toml mirror --corner
  tt,ss_cold,ss_hot,ff_hot --samples 0`` on the extracted block gives
  0.00 %, 0.49 %, 0.38 % and 0.38 % (tt, ss_cold, ss_hot, ff_hot). The
  same bench prints the tail current in circuit, with the pair's drains at
  V_cm, only as a figure: 98.9, 93.9, 97.7 and 101.1 uA (-1.1 %, -6.1 %,
  -2.3 % and +1.1 %). The 6 % at ss_cold is the tail's own low Vds there,
  which no mirror can make up for.
- ``signoff/napdb_pd.toml``, row ``tie_hold``: the tie hold after en rises
  lasts 30 to 90 ns. The extracted block gives 49.9, 77.7, 63.1 and 38.9 ns
  (tt, ss_cold, ss_hot, ff_hot) in its sign-off run. The schematic gave
  34 to 62 ns. The drawn resistor and the wiring on the delay node add about
  a quarter, which the row's range takes.

Neither configuration plants a fault of its own. The delay resistor fault
of ``signoff/napdb.toml`` patches the drawn power-down block and its
schematic alike, and the off_current row of the whole macro catches it.
Both runs end SIGNOFF PASS (the README gives the CI run).

Drawn macro
-----------

``layout/napdb.tcl`` (``make layout``) draws the whole macro in Magic from
the GDS of the array, the mirror and the power-down block, which it reads
unchanged. It adds only its own short wires, the twelve pins on metal at the
macro's edge and a substrate ring around the macro, and writes
``build/layout/napdb.gds`` and the LEF abstract ``build/layout/napdb.lef``
with Magic's own writer. The power-down block is centred under the array, so
that the wires of the two sides are alike. The array's outn, vbn, outp and
en_x straps come down on metal4 and run on metal3 to the power-down block
at that block's own track height. The inputs come down as wide as the
array's 2 um input straps and cross to metal3 through a field of via3 on a
wire 1.6 um wide, because their series resistance adds to the source's.

Pins, from ``build/layout/napdb.lef`` of the layout below (um, the macro's
lower left corner at the origin):

===========  =========  ======  ==============================
Pin          Edge       Metal   Place
===========  =========  ======  ==============================
inp          left       metal3  y 19.54 to 21.14
outn         left       metal3  y 22.54 to 22.94
inn          right      metal3  y 20.74 to 22.34
outp         right      metal3  y 18.94 to 19.34
g0 to g3     left       metal3  y 241.9 to 245.5, 1 um apart
vss          both       metal4  y 145.16 to 147.16
vdd          both       metal5  y 144.96 to 149.76
ibias        bottom     metal4  x 17.41 to 18.01
en           bottom     metal4  x 259.30 to 259.90
===========  =========  ======  ==============================

The supply pins are the array's mesh pins of the section above, carried
straight out to the macro's edge on the same metal at both sides, so the
hand figures of that section hold. The pins at one side are enough for the
circuit, and a supply joined at both sides halves the drop of the wires.

The mirror sits under the array's left vss spine, above the power-down
block's vss track and below the vbn wire. A metal4 strap as wide as the
mirror plus 1 um a side (about 14 um) runs from the mirror's vss landing up
into the bottom of the spine, about 12 um, so it is under one square of
metal4 at 47 mohm a square. The diode's 20 uA and the power-down block's
leakage, which return through it, drop a few microvolts, far inside the
1 mV that the mirror's row allows between its ground and the array's vss.
The power-down block's tracks cross it, so their left ends carry both
supplies for the whole block: vss from the mirror's landing on metal3, and
vdd down a metal5 rail 1.6 um wide from the left vdd pin. The substrate
ring is tied to vss at both vss pins.

The sign-off run ``signoff run signoff/napdb_top.toml`` on commit 4d29045,
which merges the supply mesh into the macro, extracts the whole
macro flat, passes DRC, LVS (624 devices and 12 ports), the LEF check and
the bandwidth row, 256.4 MHz at code 15 at ss_hot, the worst corner (256.4
to 303.7 MHz over the four corners, against at least 200 MHz), and ends
SIGNOFF PASS. The macro covers 112,061 um2 (443.26 by 252.81 um, from that
LVS), of which the array's 85,951 um2 is 76.7 %, and carries 8.13 pF of
wiring capacitance. Before the mesh, the same run gave 266.2 MHz and
111,757 um2. The planted fault of this configuration crosses outp and outn
at their pins, and LVS refuses it.

.. image:: napdb.png
   :alt: napdb macro layout, drawn by layout/picture.py (make png)

Model
-----

``napdb/model.py`` predicts the array from its unit cell. Each Gm-mode cell is
a two-port at V_cm with a transconductance gm, a feedback admittance y_f from
its output to its gate (Rf, the switch and Cgd), a drain admittance y_out and
a gate admittance y_in, and each load-mode cell is one admittance y_load. The
half circuit of inp and outn then has two nodes, and Kirchhoff's law at them
gives the gain from the source EMF at any frequency, with the 100 ohm source
legs, the 250 fF loads and the drawn array's wiring capacitance read from the
extracted netlist. At low frequency, with y_f = 1 / Rf, y_out = gds and
y_load = gm + gds, the output node gives the law of the previous section and
the input node gives its Miller divider.

The fits come from ``benches/model_cell.sp``, which the model bench runs
through the sign-off header and netlist at each corner. It holds a Gm-mode
cell with its gates driven and its outputs held at V_cm, then the reverse, a
load-mode cell driven at its outputs, DC sweeps of both cells' differential
current and ``.noise`` of both cells' output current. In the same run the
bench simulates ``benches/gain.sp`` on the whole circuit with the extracted
macro and prints ``dev_db``, the largest difference of the 16 gains. The
model bench of ``signoff run signoff/napdb.toml`` on commit 5ccad71, with the
whole macro extracted, gave the figures below.

=================== ======= ======= ======= =======
Figure              tt      ss_cold ss_hot  ff_hot
=================== ======= ======= ======= =======
dev_db (dB)         0.0070  0.0110  0.0084  0.0114
gm (uS)             817.9   907.0   727.3   743.2
gds, no Rf (uS)     40.7    47.9    37.7    51.0
Rf with switch (k)  200.9   217.0   229.1   182.9
k_gds               1.34    1.43    1.40    1.85
model span (dB)     19.94   19.93   19.94   19.45
model error (dB)    0.347   0.344   0.346   0.388
model bw (MHz)      330.2   387.0   306.4   326.6
model noise (nV)    2.21    2.35    2.78    2.45
model IM3 (dBc)     -56.4   -54.4   -59.3   -59.1
=================== ======= ======= ======= =======

The model agrees with the transistors within 0.011 dB at every corner,
inside the specification's 0.1 dB and the plan's 0.05 dB. Its noise at
ss_hot, 2.78 nV/rtHz, is within 1 % of the noise bench's 2.80 nV/rtHz. Its
bandwidth is 17 to 27 % above the ac bench's, because the model knows only
the wiring on the array's four signal nets and none of the wiring inside each
cell (ga and gb, which the drawn array's sensitivity run showed to matter).
Its IM3 at code 15 and 15 mV per tone is 8 to 12 dB worse than the two-tone
bench's (see Design failures).

``make model`` runs the long studies from these fits, and doc/model/studies.md
gives their tables. The cell-to-cell gm sigma, fitted from 400 samples of the
cell bench at each corner, is 0.93 % at tt, 1.22 % at ss_cold, 0.85 % at
ss_hot and 0.77 % at ff_hot. With 10,000 model samples the step sigma is
0.043 dB at tt, against 0.041 dB from the 300 transistor samples, and
0.057 dB at ss_cold, where the stretch row's 0.05 dB would be missed if it
were judged there. Every model sample keeps its gain error within 0.5 dB
(0.422 dB at worst, ff_hot). The source-resistance sweep keeps the gain error
and span rows up to about 390 ohm per leg at every corner, ff_hot binding
first.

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
  most 8 mV at every corner after 5 ns (first-cut tails).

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
  3125 ohm at ss_cold and 1587 ohm at ss_hot (cell bench), above the plan's
  budgets of 1 / (2 gm_u) (550 ohm at ss_cold with the present gm_u) and
  600 ohm. By hand estimate, larger gates would add about 0.5 pF to each
  output at code 15 and cost a fifth of the bandwidth. The rows that the
  budget protects are met with margin: the peaking is at most 0.022 dB at
  codes 0 and 15 and the noise is 2.80 nV/rtHz at ss_hot (sign-off run). The
  gates stay small, and this is kept as an open design budget, not a failure
  of a row.

Release after a short off time
  With en low for 20 and 45 ns at ss_cold, wake-up took 148 and 207 ns on the
  first-cut schematic (the rewake bench), against 63 ns after a long off
  time. Cause: the delay capacitor charged back through the same 150 kohm, so
  the ties released early and the inputs settled through Rf / N_in. Fix: the
  reset PMOS on the delay node. At 1 um it took 9 ns to reach 90 % at
  ss_cold, and at 2 um 5.8 ns, so a 10 ns off time still gives the whole
  hold. The rewake row now gives 38.8 to 52.8 ns.

Input reaching the output while off
  The ties joined each input to its output while en was low, so the outputs
  carried the input at -6.1 dB from the EMF at ss_cold, louder than code 0
  when on. Opening the input-to-output ties while off gave -19.8 dB, because
  Rf / (c + N_in) (about 9 kohm per side at code 15) still reaches the
  output. lvt PMOS shorts at L 0.35 um (4 and 8 um) reached only -29.2 dB at
  ff_hot, since the nodes sit near vdd while off and only the PMOS conducts.
  Fix: plain pfet_01v8 shorts at L 0.15 um, 8 um across the inputs and 16 um
  across the outputs, which give -38.3 dB at worst (sign-off run of the
  whole macro) and cost
  1.4 MHz of bandwidth at ss_hot (first-cut schematic).

Step sigma at the first-cut current
  No width of the pair, the stacks or the tail brought the 300-sample step
  sigma under 0.05 dB at 60 uA per cell (see Mismatch). Cause: the devices
  at L 0.35 um are in moderate to strong inversion, so their gm mismatch
  hardly moves with width. Fix: 100 uA per cell with the widths scaled to
  keep V_cm.

Start-up with large tails
  A 100 uA tail at W 70 L 2 um took start-up at ss_cold to 624 ns, because the
  20 uA reference charges every tail gate of the array. Fix: L 1.5 um, which
  gives 206 ns for 0.94 % instead of 0.93 % gm sigma (first-cut schematic).

Wider pair
  A pair of W 12 um gave -44.0 dBc at ss_cold and 271 MHz at ss_hot, against
  -54.4 dBc at W 6 (first-cut schematic), because IM3 at ss_cold follows the
  pair's inversion level. The pair was kept narrow.

Bias settling with the larger tails
  With the 100 uA tails the supply current took 713 to 782 ns after wake to
  stay within 1 % of its final value at every corner (``bias_ns``, first
  sign-off run with the extracted array), and at the crossing ff 1.98 V 85 C
  with high passives it was still moving at the end of the wake record, so
  the wake bench gave no figure there. Cause: the 13 by 13 um kick device was
  sized for tails of a quarter the gate area, and the 10 kohm filter into
  18 pF settled the rest with a time constant near 180 ns. Fix: a 32 by 20 um
  kick device and a 3.5 kohm filter. ``bias_ns`` is now 26 to 423 ns (sign-off
  run of the whole macro) and the noise at ss_hot is unchanged at 2.80 nV/rtHz.

First drawing of the array
  The first layout gave 183.8 MHz at ss_hot against the schematic's
  331 MHz, with 837 and 902 fF of wiring on outp and outn. Removing
  capacitor groups from scratch copies of the extracted deck showed that
  the output wiring and about 25 to 30 fF per cell on ga and gb set it. Fix,
  over eleven recorded drawings: the two mirrored halves, Rf beside each
  device row, the outputs nearest the devices, output drops on metal3 and
  lanes only where a column uses them. The first-cut cell then reached
  230.9 MHz, and the present cell 273.1 MHz.

DRC of the first drawing
  Magic found 35,166 errors where contacts of abutting guard rings in
  different subcells met and where via pads fell short of their enclosure
  along one axis, and 960 metal3 slivers from an oversized via2 pad. KLayout
  then found 27 rpm.1a errors where two Rf bands met, which Magic's rules
  missed. Fix: 0.3 um ring gaps, via pads stretched along one axis, a smaller
  via2 pad and 0.8 um between the Rf bands.

Shorts between the halves
  The first mirrored drawing failed LVS with 33 nfet_01v8 against 81, because
  a side-A column rising to a high track met a side-B column coming down,
  which shorted f and an to vss. Fix: own supply tracks for each side, the
  side-only nets in their own half of the channel, and side B's
  adaptive-bias pair in swapped order. Same-net columns of the two sides
  then met 0.33 um apart (27 via2 and 189 metal2 errors in KLayout), and
  were bridged in metal2 with one via.

Rf counted twice in the model
  The first hand check of the nodal law took gds_u from the cell bench's
  ``gds_us``, and the law then lay 0.07 to 0.21 dB below the transistors at
  tt, growing with code. Cause: the cell bench drives a Gm-mode cell's gates
  from a source, so its output conductance holds the cell's own Rf (5 uS of
  45.7 uS), which the law counts again in its x term. Fix: the model takes
  the cell's two-port apart, so that y_out holds no Rf. The k_gds figures of
  the section on centring (1.52 at tt) still hold Rf, and the model's 1.34 at
  tt does not.

The model's IM3
  The model's IM3 at code 15 and 15 mV per tone was about 20 dB worse than
  the two-tone bench at every corner with odd polynomial fits of the cells' DC
  currents (-45.5 against -65.4 dBc at tt). Cause, in part: one polynomial
  over the whole DC sweep missed each cell's slope at V_cm by 1 to 3 %, which
  the small IM3 of the array is sensitive to. Fix: the model reads the swept
  curves through splines, which leaves 8 to 12 dB at 15 mV and about 2 dB at
  30 mV (``make model``). A 2-D fit of the Gm cell's current against its gate
  and output voltages and a load cell whose output common mode floats did not
  change the result. The remaining gap is kept as a miss of ``make model``,
  and IM3 figures come from the two-tone bench.

DC and AC gain on two planes
  An earlier note set a DC sweep of the extracted array at code 15 (an
  incremental gain of 3.22) against AC analysis (3.375) and called the gap
  unexplained. Cause: the first was referred to the source EMF and the second
  to the pins, which lie behind the 100 ohm source legs and the array's input
  resistance. Referred to the same plane the two analyses agree. At tt,
  ``signoff sim build/swing/napdb_swing.toml dcgain --corner tt`` (the
  configuration that ``make swing`` writes) prints 3.2212 from the EMF and
  3.3755 at the pins, from the DC sweep and from AC analysis at 1 kHz alike.
  Fix: none needed in the design. The model's IM3 gap has no part in it.

IM3 at low IF
  With 15 mV per tone at the pins, IM3 at code 15 grows as the tones move
  down in frequency. On the schematic array at tt it is -63.25 dBc at 19 and
  21 MHz and -59.04 dBc at 1.9 and 2.1 MHz (``signoff sim
  signoff/napdb.toml twotone --corner tt --schematic --at code=15 --at
  low_mhz=1.9 --at high_mhz=2.1``). The extracted array at tt gives
  -59.13 dBc at code 15 and -80.96 dBc at code 0 at 1.9 and 2.1 MHz. A step
  ten times finer (``--at points=2500``) moved the 2 MHz figure by 0.01 dB,
  and settling for 5 us instead of 0.5 us before the record gave -59.04 dBc
  at tt and -56.74 dBc at ss_cold, so the effect is neither numerical nor a
  start-up transient. The larger figures of about -47 dBc that an
  independent deck gave at 2 MHz were not reproduced with the twotone bench.

  Diagnostic decks in ``build/diag`` (copies of the twotone bench) held the
  common mode of the inputs, of the outputs, or of both, with a behavioural
  conductance of 1 mS that acts on the common mode alone and pulls it to its
  own average through an RC of 1 Mohm and 100 nF. Results at code 15, tt,
  1.9 and 2.1 MHz unless stated:

  ===================================== ==============
  Deck                                  IM3 (dBc)
  ===================================== ==============
  bench as it stands                    -59.04
  input common mode held                -60.63
  input common mode held, 19 and 21 MHz -60.43
  input common mode held with 10 mS     -55.89
  output common mode held               -58.87
  both common modes held                -67.99
  both held, 19 and 21 MHz              -67.56
  ===================================== ==============

  Holding one port alone changes little, and holding the input harder makes
  it worse. Holding both removes the frequency dependence and gains about
  9 dB. Cause: the even-order products of the cells appear as common mode at
  the outputs and the inputs. The two ports are joined through Rf, and the
  common-mode loop that they form has its pole below a few MHz, so at low IF
  the common-mode products come back through the cells and mix with the
  tones into third-order products. Above the pole the 2 pF source
  capacitance and the cells' own capacitance short the common mode. A fix
  needs common-mode feedback on both ports. Two resistive dividers (1 kohm
  per leg into 100 nF) held the output common mode (-65.45 dBc) but took the
  output from 50.4 to 42.6 mV per tone, which costs gain and the gain-law
  rows, so no fix was made. ``make swing`` on commit 122be20 gives IM3
  from 1 to 100 MHz with 15 mV per tone at the pins, on the whole macro
  extracted:

  ======= ==== ====== ====== ====== ====== ====== ====== ======
  Corner  Code 1 MHz  2 MHz  5 MHz  10 MHz 20 MHz 50 MHz 100 MHz
  ======= ==== ====== ====== ====== ====== ====== ====== ======
  tt      0    -83.0  -80.4  -77.9  -77.0  -75.8  -72.7  -71.3
  tt      15   -59.0  -59.2  -59.9  -62.0  -66.1  -63.7  -58.3
  ss_cold 0    -83.7  -84.0  -84.0  -82.8  -80.0  -74.1  -71.1
  ss_cold 15   -56.7  -56.8  -57.5  -59.4  -62.7  -59.5  -54.6
  ======= ==== ====== ====== ====== ====== ====== ====== ======

  The -50 dBc stretch figure holds from 1 MHz, the lowest centre swept, at
  both codes and both corners.

Cell bench without its mirror
  When ``signoff/napdb.toml`` moved from the three blocks to the whole macro,
  the cell bench lost the schematic mirror that biases its unit cell, because
  that came from the library's cell list. The sign-off run did not show it:
  no row uses the cell bench, so the run lists it as not run. The first
  crossing run (below) stopped there with "unknown subckt ... napdb_mirror".
  Fix: a schematic-only ``[[cell]]`` entry for napdb_mirror, named with
  napdb_cell in the cell bench's ``cell`` list. ``signoff sim
  signoff/napdb.toml cell --corner tt --samples 0`` then gives gm_u 813.0 uS
  and a tail of 98.9 uA.

Supply wires of the drawn array
  The first drawing fed the 27 tails through metal3 tracks and metal4 lanes
  0.34 um wide, with both supply pins at one end of the header. Extracted
  with wire resistance (``make ir`` on the layout of commit 9854510), the
  tail sources sat up to 21.7 mV above vss at ff_hot, the array drew
  2.067 mA against 2.670 mA at tt, and code 15 reached 239.3 MHz against
  273.0 MHz at ss_hot. Sign-off extracts capacitance only, so no row saw it.
  Fix: the supply mesh and the input strips (see Supply mesh).

Crossings
---------

Each corner of ``signoff/napdb.limits.toml`` ties its process to one supply,
one temperature and the passives of the same corner. The crossings pair the
other ends: ss at 1.98 V and -40 C with high passives, ss at 1.62 V and
-40 C with low passives, ff at 1.62 V and 85 C with low passives, and ff at
1.98 V and 85 C with high passives. The shorter benches, cell, gain, ac,
wake, rewake and startup, were run once at each crossing with the whole
macro extracted (commit 5ccad71, the cell bench on the next commit after
the fix under Design failures). Each crossing is a corner of a
configuration that includes ``signoff/napdb.toml``, as ``make BENCH
CORNER=... RES=...`` writes it, and the run was ``signoff sim CONFIG cell
gain ac wake rewake startup --corner at_ss --at vdd=1.98 --at temp=-40
--samples 0 -j 3`` (and likewise for the others). Every binding row that
these benches judge, and the project's own rewake and off_isolation rows,
hold at each of them.

===================== ======== ====== ====== ====== ====== ====== ========
Crossing              err (dB) span   bw     bw 2pF wake   rewake start-up
                               (dB)   (MHz)  (MHz)  (ns)   (ns)   (ns)
===================== ======== ====== ====== ====== ====== ====== ========
ss 1.98 V -40 C high  0.399    20.18  291.3  231.0  65.6   65.7   252.4
ss 1.62 V -40 C low   0.363    19.65  321.0  253.8  36.4   33.6   194.1
ff 1.62 V 85 C low    0.394    19.39  273.7  221.0  45.3   45.6   168.3
ff 1.98 V 85 C high   0.370    19.60  269.4  216.9  65.8   67.9   234.8
===================== ======== ====== ====== ====== ====== ====== ========

The gain error is largest at ss 1.98 V -40 C (0.399 dB, against 0.388 dB at
the sign-off corners). Wake and rewake are slowest with high passives, where
the drawn delay resistor is largest, at 65.6 to 67.9 ns. The off-state
isolation is -36.2 dB at worst (ss 1.62 V -40 C, low passives), the off
current at most 0.0083 uA, and V_cm stays between 0.941 and 1.656 V.

The two-tone bench was not run again on the whole macro at the crossings.
The earlier run of the seven benches, with the array extracted and the
mirror and the power-down block as schematics, gave IM3 of -57.4 dBc at
worst (ss 1.98 V -40 C), inside the stretch -50 dBc, and -63.6 to
-68.2 dBc at the others.

Note that the cell bench's ``cout_ff`` (the imaginary part of a load cell's
output admittance at 10 MHz, over omega) read -143 fF at ss 1.62 V -40 C
with low passives. A diode-connected cell sees its gates through switches of
3.1 kohm there, so its gm lags and adds a term near -gm Ron C_gate. By hand
estimate that term is about -180 fF for the 62 fF of pair and PMOS gates,
which accounts for the figure. No row uses it, and it was not simulated
further.

Mismatch over 300 samples
-------------------------

The gain bench was run over 300 fixed-seed samples at tt with the whole
macro extracted, ``signoff sim signoff/napdb.toml gain --corner tt
--samples 300``, inside ``make model`` (its first run, whose simulations
``make model REUSE=1`` on commit bf3c28e kept). The sigma of the code 7 to
8 step error is 0.0406 dB, under the specification's stretch 0.05 dB. With
the array alone extracted it was 0.0416 dB, on the schematic array
0.040 dB, and with the first-cut 60 uA cells 0.057 dB. The worst gain error
of the 300 samples is 0.379 dB (sample 239), the span stays between 19.83
and 20.04 dB, and the per-code gain sigma is 0.027 to 0.035 dB. The
20-sample row of the sign-off run gives 0.039 dB.

Low-power setting
-----------------

The tails carry five times ibias, so a smaller reference trades bandwidth
for power. Every amplifier bench takes ibias as a parameter from
``benches/supply.spice`` (20 uA unless ``--at ibias=...`` or ``make BENCH
IBIAS=...`` sets it), and ``make lowpower`` walks the reference down in
steps of at most 2.5 uA. At each step it runs the benches of every binding
row of ``signoff/napdb.limits.toml`` at every corner, with their mismatch
samples, and takes each row's verdict from signoff's own output. The
bandwidth is the one binding row allowed to miss. The walk stops at the
first step at which another binding row misses.

Single-bench runs at ss_cold, ss_hot and ff_hot on commit 21ff746 (gain, ac
and noise at 5 and 10 uA, then wake, start-up and two-tone at 5 and
7.5 uA) put the limit near 5 uA, where start-up took 1116 to 1224 ns. The
recorded run therefore started at 7.5 uA:
``make lowpower STEPS="7.5 5" JOBS=3``. The 7.5 uA step ran on commit
60f5604 in 25.7 minutes, and the 5 uA step on commit d1ec268 in
28.3 minutes. Steps from 10 to 17.5 uA were not run in full.

=================================== ============== ============== ==========
Row (worst over the corners)        7.5 uA         5 uA           Limit
=================================== ============== ============== ==========
power, tt (mW)                      1.85           1.24           6.5
bandwidth at code 15 (MHz)          175.5 ss_hot   140.8 ss_hot   200
noise, ss_hot (nV/rtHz)             3.39           3.77           6
gain error (dB)                     0.440 ff_hot   0.475 ff_hot   0.5
gain error, 20 samples at tt (dB)   0.385          0.409          0.5
span (dB)                           19.01 ff_hot   18.70 ff_hot   18
IM3, code 15 (dBc)                  -51.2 ss_cold  -50.4 ss_cold  -40
wake-up (ns)                        78.3 ss_cold   205.9 ff_hot   250
start-up (ns)                       888.8 ss_cold  1224 ss_cold   1000
=================================== ============== ============== ==========

The lowest setting is 7.5 uA: 1.85 mW at tt against 4.84 mW at 20 uA, with
175.5 MHz at ss_hot. At 5 uA start-up misses at every corner (1116 to
1224 ns), and the project's own row gain_error_mismatch_corners reaches
0.504 dB at ff_hot. The stretch row step_sigma misses at both steps
(0.060 and 0.067 dB). The model_agreement figures of this run are the
20 uA ones, because the model bench did not pass the parameter on (see
Design failures below). After the fix, ``signoff sim signoff/napdb.toml
model --corner ff_hot --at ibias=7.5u`` on commit de2e8ee gave
0.0150 dB at ff_hot. The other three corners were not rerun. The datasheet
does not carry this setting yet.

Two failures were met while building the search:

- The search's first 7.5 uA run was refused although every run printed
  its figures. The check in ``napdb/studies.py`` took any line with the
  word error for a failed simulation, and the row gain_error has it. Fix:
  the word must stand alone. The finished run was then kept by
  ``REUSE=1`` rather than simulated again.
- The model bench gave the same figures at 7.5, 5 and 20 uA. Its decks
  include the header that carries ``.param ibias=7.5u`` first, then
  ``benches/supply.spice`` with its default, and ngspice keeps the last
  ``.param`` of a name. Fix: the bench repeats, before ``.end``, every
  header parameter that the deck or its bench includes also set.

RSSI detector
-------------

napdb_rssi (``cells/napdb_rssi.spice``) is a macro of its own that abuts the
amplifier's outputs and tells the gain logic whether the output lies above or
below a window. A differential preamplifier on ``outp`` and ``outn`` drives
two source followers into one hold capacitor, so the hold node follows the
larger of the two preamplifier outputs and falls at a fixed rate between
peaks. Two replica follower pairs, each with its own bleed and capacitor, sit
on taps that carry the preamplifier's common mode plus a threshold. Two
clocked comparators with PMOS inputs compare the hold node (the ``rssi`` pin)
with the two replicas, never with the signal nodes, and set-reset latches
hold each decision for a whole clock period.

====== ========= ==========================================================
Pin    Direction Description
====== ========= ==========================================================
outp   input     the amplifier's outputs, at its V_cm (0.94 to 1.66 V)
outn   input
clk    input     20 MHz CMOS clock on vdd levels; both comparators decide
                 on its rising edge
en     input     high: active; low: clock stopped inside, every bias off,
                 hold and replica nodes tied to vss, hi and lo low
ibias  input     10 uA sunk into the pin
hi     output    high while the hold node is above the upper threshold
lo     output    high while the hold node is below the lower threshold
rssi   output    the hold node, for a high-impedance ADC input
vdd    supply    1.62 to 1.98 V
vss    supply
====== ========= ==========================================================

Circuit and sizes
~~~~~~~~~~~~~~~~~

The reference diode (nfet_01v8, 4 by 1 um) takes ``ibias``, and a pass device
gives its gate to every NMOS mirror while en is high. Each side of the
preamplifier has a tail of three such units (30 uA), a pair device of
nfet_01v8 30 by 0.67 um and a res_high_po load of about 24 kohm (1.41 by
105 um) under a PMOS header. The regular-threshold pair matches better than
the lvt device and keeps more drain headroom at high V_cm. Each output falls
0.68 V below the header at rest (1.07 V at tt), because at the upper
threshold the output swings about 0.37 V a side and the pair's drain must
stay above its gate less a threshold. The small resistor that joins the two
sources leaves the pair's whole gm for gain. A scratch AC deck of the block
at tt gave a differential gain of 7.6 at 1 MHz and a -3 dB frequency of
158 MHz.

The followers are nfet_01v8_lvt 4 by 1 um, so the hold node sits at 0.55 V at
tt and stays above its sinks' Vdsat at ss_cold. The hold node has 2 pF
(cap_mim_m3_1, 31 by 31 um) and 1 uA of bleed, two long sinks (0.5 by 10 um)
mirrored from a 0.5 uA diode, so it falls at 0.5 V/us. Each replica is half
of this, two followers of 2 by 1 um with one sink and 1 pF, at the same
current density. The hold node carries both comparators and each replica
one, so every comparator kicks its two inputs by the same voltage.

Each threshold tap is the midpoint of two 222 kohm res_high_po (0.35 by
222 um) from ``ap`` and ``an``, fed by PMOS units of 0.5 uA (pfet_01v8 2 by
8 um) from a mirror of ten. The midpoint is exactly the preamplifier's
common mode, so the tap is that level plus the units' current times 111
kohm, about 52 mV a unit, and its replica follower sees the detector's own
rest level plus the threshold. The upper tap takes five units and the lower
three, so the ratio of currents sets the window. The followers pass about
0.85 of the tap voltage, which gives 222 mV and 131 mV above the hold node's
rest at tt (operating point of the scratch deck).

The comparators are StrongARM latches with pfet_01v8 inputs of 8 by 1 um
that decide while the clock is high and reset while it is low. The side
whose input is lower wins. A NOR set-reset latch holds each decision over the
reset phase, and a NOR with the inverted enable drives each pin, so hi and lo
are low while en is low. The comparator output crossed half the supply 2.3 ns after the
clock edge for a 50 mV input, below the lower threshold, in a scratch
transient at tt. The clock
passes a NAND with en, whose en device sits at the bottom of the stack, so
a running clock draws nothing while en is low.

While en is low, the header opens, ``ap`` and ``an`` are pulled to vss so
that the followers are off, every mirror gate is turned off, and the hold
node and both replicas are tied to vss. At wake-up the followers charge all
three nodes from vss, with the same capacitance to bleed ratio, so the
comparisons hold while they rise.

Offset by hand
~~~~~~~~~~~~~~

The figures below come from the kit's vth0 slopes (3.4 mV um for nfet_01v8,
5.5 mV um for the lvt device, 5.9 mV um for pfet_01v8), taken as the sigma of
one device, and are referred to the input through the detector's slope of
about 2.5 mV at the hold node for each mV of peak differential input.

========================================= ====================
Part                                      Input sigma (mV)
========================================= ====================
preamplifier pair, 20 um2 each            1.1
followers against their replicas          1.5
one comparator                            1.2
threshold current, 5 units                1.0
chain                                     2.4
========================================= ====================

Three sigma of the chain is 7.3 mV, 1.0 dB of the 63 mV threshold against
the budget of 0.5 dB. A larger pair would load the outputs beyond 150 fF,
so the followers and the comparators are where the next cut should gain.
The mismatch run itself has not been made.

Figures
~~~~~~~

The bench ``benches/rssi.sp`` drives the block from a floating source around
1.309 V (V_cm at tt, ``signoff sim signoff/napdb.toml cell --corner tt``)
through 250 ohm and 250 fF per output, with the clock through 1 kohm from a
pulse source with 200 ps edges. The enable comes through 1 kohm from a DC
source that is set between runs, so that every record starts from a settled
operating point. Each threshold is a bisection of eight transients
between 45 and 180 mV of EMF, quoted at the pins. The upper threshold is the
lowest amplitude at which hi fires on any of the decisions from 110 ns on (8
clocks for the sine, 10 for the two-tone), and the lower one is the highest
at which lo is high on every one of them. ``benches/rssi_bw.sp`` gives the
amplifier's bandwidth at code 15 with and without the detector. It is a deck
of its own, because the extracted macro would slow every transient of the
detector's bench about tenfold. The figures are from ``signoff run
signoff/napdb.toml`` inside ``bash .ci/run`` on a clean clone of commit
6a6a558, with the threshold mirror as mended below. The two benches took
67 s of CPU together in ``signoff sim`` runs while the cell was designed,
about 50 s of it the detector's bench.

================================== ======== ============== ========
Figure                             tt       Limit          Row
================================== ======== ============== ========
upper threshold, sine (mV)         98.4
lower threshold, sine (mV)         63.1
upper threshold, two-tone (mV)     105.6
lower threshold, two-tone (mV)     67.7
window (dB)                        3.86     3.5 to 5       met
centre (mV)                        78.8     63.6 to 100.7  met
ripple at 10 MHz (dB)              0.90     at most 0.5    missed
settling of a 1.28 dB step (ns)    270      at most 300    met
input capacitance per output (fF)  145.8    at most 150    met
power (mW)                         0.125    at most 0.5    met
supply current, en low (uA)        0.0033   at most 0.2    met
bandwidth at code 15 (MHz)         277.8
bandwidth with the detector (MHz)  268.6
================================== ======== ============== ========

Note that a two-tone reaches each threshold at a peak about 0.6 dB higher
than a sine, because its envelope stays near the peak only briefly. The
detector costs the amplifier 3.3 % of its bandwidth.

A look at the other corners with the deck's V_cm set to the corner's own
(``signoff sim signoff/napdb.toml rssi --corner ss_cold --at vcm=0.941``, and
ff_hot with 1.656) showed that the first cut holds at typical only. At
ss_cold the upper threshold rose to 155 mV and the window to 9.5 dB, with a
ripple of 0.53 dB and an input capacitance of 150.9 fF. At ff_hot the window
was 4.56 dB around 98.1 mV, the ripple 1.36 dB and the supply current with en
low 0.108 uA. The settling stayed between 269 and 272 ns. The cause of the wide window
at ss_cold was not traced.

Not run yet: the mismatch samples, a wake-up transient with the clock
running, the delay from the clock edge to the hi and lo pins in a bench of
its own, the crossings, and the closed loop with the gain logic.

Design failures
~~~~~~~~~~~~~~~

Large followers
  Followers of 8 by 2 um, sized for their matching, loaded the preamplifier
  outputs with their gates. The gain at 100 MHz was 3.05 against 3.95 at
  1 MHz (scratch AC deck at tt). Fix: followers of 4 by 1 um, which moved
  the -3 dB frequency to 248 MHz, and the matching loss counted in the offset
  table above.

Preamplifier gain
  The first pair (20 by 1 um, with about 2 kohm between the sources) gave a
  differential gain of 3.9. Even at a gain of 5.6 the hold node rose only
  110 mV for an 80 mV input (scratch transient at tt), little beside the
  followers' own drop. Fix: the
  pair at 30 by 0.67 um with its sources almost joined and the loads raised
  to 24 kohm, for a gain of 7.5 at 169 MHz, and the input capacitance near
  the 150 fF budget.

Redirection in the search
  The first search wrote ``let crossed = lo_bottom < $half``, which the
  ngspice control language reads as input redirection. The lower thresholds
  ran to the end of the range. Fix: the ``lt`` and ``gt`` operators. napdb/rssi.py
  now fails a bracket that still touches an end of the search range.

Comparator kick
  With one 1 pF capacitor on every node, the two comparators lifted the hold
  node by 11 mV at each clock edge and a replica by 4 mV (scratch transient
  at tt), an offset that moves with corner. Fix: the hold node gets twice a
  replica's capacitor and bleed.

Threshold mirror slow to wake
  The closed loop stepped down one code after every wake-up (loop_wake,
  AGC loop below). While en is low the gate of the PMOS threshold mirror
  (``vbp``) is held at vdd, and after en rises only the 5 uA feed pulled it
  down across 19 units of 4 by 16 um. In a scratch transient of the detector
  alone at tt (80 mV sine, clock running, en rising at 500 ns) the gate came
  within 20 mV of its level 939 ns after en rose, the upper replica within
  10 mV after 1056 ns, and hi was high from then on to the end of the 2.5 us
  record, well past the logic's two quiet updates (800 ns). Fix: units of
  2 by 8 um at the same W/L and the bleed sinks at 0.5 by 10 um. The same
  transient then gave 242 ns for the gate, 324 ns for the upper replica
  and 310 ns for the lower, with hi low throughout. The threshold units'
  share of the offset doubles to 1.0 mV (Offset by hand above), and the
  rssi bench's figures moved by at most 0.05 dB.

Ripple against settling
  A follower peak detector approaches its final level with a time constant
  of C n U_T / I_bleed, about 36 mV of follower voltage over the fall rate,
  while its ripple grows with the fall rate. The level at 80 mV is only
  about 180 mV above rest (the step run), and no fall rate tried meets both
  rows. The row rssi_ripple is listed in signoff/pending with these
  attempts (``signoff sim`` of the rssi bench at tt, on scratch copies of
  the cell for all but the built one):

  ================================================ ========= ==========
  Hold node                                        Ripple    Settling
  ================================================ ========= ==========
  1 pF, 0.25 uA, 1 pF replicas                     0.98 dB   458 ns
  2 pF, 0.25 uA, 2 pF replicas                     0.84 dB   656 ns
  1 pF, 0.5 uA, 1 pF replicas                      1.13 dB   251 ns
  2 pF, 1 uA, replicas 1 pF and 0.5 uA (built)     0.90 dB   270 ns
  2 pF, 1.5 uA, then 15 kohm and 2 pF              0.58 dB   374 ns
  boosted followers, 2 pF, 1.5 uA                  0.78 dB   202 ns
  boosted followers, 2 pF, 1 uA                    0.76 dB   320 ns
  boosted followers, 3 pF, 1 uA                    0.48 dB   471 ns
  boosted followers, 5 pF, 3 uA                    0.73 dB   222 ns
  ================================================ ========= ==========

  The fifth adds a 30 ns RC after the hold node, whose capacitor adds to the
  slow approach. The last four give each follower a PMOS that sources the
  hold node whenever the follower would carry more than a set current of
  0.5 to 1.5 uA (a boosted follower, scratch copies of the cell). That took
  out the slow approach, so the settling followed the fall rate alone, but
  the ripple fell only with the fall rate, and with 5 pF the two-tone's
  upper threshold rose to 163 mV, so the built cell keeps the plain
  followers. In the built cell's ripple record the hold node rises for
  about 22 ns as a peak passes, falls at 0.5 V/us for the other 25 ns or
  so, and steps by +4 mV and -3 mV as the comparators start and reset. A
  fall rate fast enough for the settling row gives at least 12 mV of droop
  in 25 ns. With the 7 mV of kicks that is 0.5 dB only on a level near
  330 mV, so the next cut needs about 1.8 times the detector's gain, or
  smaller kicks, and one preamplifier stage has no headroom for that gain
  at the amplifier's V_cm.

AGC loop
--------

The loop benches close the gain loop on the amplifier. The extracted macro
drives napdb_rssi, simulated on transistors from its schematic, and the AGC
logic (``rtl/napdb_agc.sv``) runs in Icarus inside ngspice through d_cosim.
The logic reads the detector's hi and lo and the bench's clock, reset,
enable, agc_en and code_in, and its code drives g0 to g3. Every deck feeds
the macro as the other benches do: a floating EMF with 100 ohm per leg,
250 fF on each output, 20 uA into the macro's ibias and 10 uA into the
detector's, both from ideal sources on vdd. A pulse source gives the 20 MHz
clock with 200 ps edges through 1 kohm, and one enable source, through
1 kohm, drives the en pins of the macro, the detector and the logic. The
detector's hi and lo carry 5 fF each for the logic's inputs and its rssi
pin 50 fF for an ADC, as in the detector's own bench.

Bridging the logic
~~~~~~~~~~~~~~~~~~

``benches/agc_logic.spice`` holds the subcircuit ``agc_logic``, which the
three decks include.

============ ============ ===================================================
Part         Model        Setting
============ ============ ===================================================
inputs       adc_bridge   one threshold at half the supply, 10 ps delay
logic        d_cosim      ``simulation="ivlng"``, 100 ps output delay
outputs      dac_bridge   0 V and vdd, 200 ps edges, half the supply when
                          unknown
gain pins    resistor     1 kohm from each code bit into g0 to g3
============ ============ ===================================================

An adc_bridge passes an input between its two thresholds as unknown, so the
bridge has a single threshold (``in_low`` equal to ``in_high``) and no
edge ever reaches Icarus as x. Every bridge and the d_cosim instance are
given their delay, because XSPICE otherwise puts 1 ns on each. The wrapper
``benches/napdb_agc_cosim.sv`` packs the logic's ports into one input and
one output vector, and d_cosim takes the first node of each list as the
vector's highest bit, so the input list runs from code_in[3] to clk and the
output list from under to code[0]. The code bits are recorded at the
dac_bridge outputs (``xagc.g0s`` to ``xagc.g3s``), before the 1 kohm
resistors, where all four bits move with the same edge. settled, over and
under come out on nodes of the same names. Icarus sees every input edge in
whole nanoseconds (the wrapper's ``timescale 1ns/1ps``). In a copy of
loop_wake that saved hi and lo, hi rose 1.3 ns and lo fell 3.9 ns after the
clock's rise began (and hi fell 13.8 ns after it, on a hold node near the
threshold), so each decision reaches the logic in a later nanosecond than
its clock edge and is read at the next edge. Note that a
detector that answered within 1 ns could share a nanosecond with its edge.

The model line names the compiled logic as
``sim_args=["$ROOT/build/rtl/napdb_agc_cosim.vvp"]``. signoff runs every
simulation in a folder of its own and replaces ``$ROOT`` (or ``${ROOT}``) in
the deck and in every file that it includes with the project's root. For a
d_cosim model on ivlng whose ``sim_args`` path lies under the root it then
links that file into the run folder (as ``cosimN``) and passes ``./cosimN``
to ngspice, because ngspice lowers the case of the path. The run folder of
each loop run therefore holds the link next to its deck. ``make rtl``
compiles the vvp file, and ``make loop``, ``make loop_sine`` and ``make
loop_wake`` depend on it and on the layout.

ngspice lowers ``trtol`` from 7 to 1 as soon as a deck holds XSPICE parts.
Each deck sets ``xtrtol=7`` to keep the time step control of the other
benches, and limits the step to 5 ns (2 ns in ``loop_wake``, whose 50 MHz
tone needs ten points a cycle for its envelope). On a copy of the loop deck
with the detector and the logic taken out and the gain pins tied to code 0,
the two output tones with a 5 ns limit came within 0.03 % of those with a
1 ns limit, and 1 us took 17 s instead of 35 s. With the logic bridged in
and the detector still out, 1 us took 36 s with a 1 ns limit and 19 s with
5 ns. The full loop deck took 34 s for its first 1 us, its operating point
included (``signoff sim signoff/napdb.toml loop --corner tt --at
stop_us=1``, beside one other simulation), which set the record lengths
below. The decks use ngspice's KLU solver, under which the same 1 us took
30 s against 36 s with the default solver, the two run side by side, and
the output differed by at most 0.06 uV.

Benches and figures
~~~~~~~~~~~~~~~~~~~

=========== ============================================ ======== ==========================
Bench       Stimulus                                     Record   Figures
=========== ============================================ ======== ==========================
loop        19 and 21 MHz, 25.2 mV of EMF per tone,      7.8 us   settle_updates,
            from reset (code 0), released at 100 ns               steps_after, peak_mv,
                                                                  code, over, under
loop_sine   20 MHz, 109.4 mV of EMF, from reset, stepped 10.4 us  as loop, and
            10 dB down in 1 ns at 4.8 us                          step_settle_updates,
                                                                  code_before
loop_wake   50 MHz, 72 mV of EMF, code_in 8 until        6.8 us   code_change, t_ns,
            agc_en rises at 300 ns, en low from 3.0               steps_after, code_before,
            to 5.0 us                                             code
=========== ============================================ ======== ==========================

``napdb/loop.py`` reads the record that each deck writes and prints the
figures.

==================== =========================================================
Figure               Definition
==================== =========================================================
settle_updates       time from the reset release to settled rising, in updates
                     of 400 ns
steps_after          code changes after settled rose, in loop_sine while it
                     is high before the step and after it rose again
peak_mv              largest differential output from settled rising to the
                     end of the record (after it rose again, in loop_sine)
code, over, under    levels at the end of the record
step_settle_updates  time from the input step (the source's level halfway)
                     to settled rising again after it fell, in updates
code_before          code at the input step or, in loop_wake, as en falls
code_change          size of the difference of the final code from
                     code_before
t_ns                 en rising to the gain within 0.2 dB of its mean over the
                     last 200 ns, from the envelope over a sliding 50 MHz
                     cycle, as in the wake bench
==================== =========================================================

Every edge is taken where the node passes half the supply. The script fails
when settled never rises, when the record ends less than two updates after
settled rose (one update and 100 ns in loop_sine, before the step and at
the end), so that a step could be missed, or less than four after en rose, when a code bit or a flag stays between 10 % and 90 % of the supply
for more than 1 ns (an unknown from the logic) or ends there, and when
loop_sine's settled does not rise before the step or does not fall and rise
again after it. From reset the logic spends two updates without a step and
four more to raise settled, so a climb of n codes reads 6 + n updates, and
the enable synchroniser and the first update's start add 0.15 of an update.

Levels
~~~~~~

A loop that climbs from code 0 stops at the first code whose output clears
the lower threshold, so every level puts that code 0.6 to 0.7 dB above the
threshold, about half a step from the codes beside it. The gains per code at tt
come from the gain bench (``signoff sim signoff/napdb.toml gain --corner
tt``, from the EMF at 20 MHz) and the thresholds from the detector's bench
(``signoff sim signoff/napdb.toml rssi --corner tt``): 62.8 mV and 98.4 mV
peak for a sine, 67.7 mV and 105.6 mV for a two-tone. These are the
thresholds before the threshold mirror was mended; the mended cell's lower
threshold for a sine is 63.1 mV (RSSI detector, Figures), 0.04 dB higher,
which moves none of the codes below.

=========== ======================= ====== ========== ===========================
Bench       EMF                     Code   Gain (dB)  Output (mV peak)
=========== ======================= ====== ========== ===========================
loop        50.4 mV peak, two-tone  9      1.96       63.2, below 67.7
                                    10     3.19       72.8
loop_sine   109.4 mV                3      -5.42      58.6, below 62.8
                                    4      -4.13      68.0
            34.6 mV after the step  11     4.45       57.7, below 62.8
                                    12     5.75       67.0
loop_wake   72 mV at 50 MHz         8      0.64       77.5, centre 78.6
=========== ======================= ====== ========== ===========================

The two-tone needs ten steps from code 0. The sine climbs only four, because
a 10 dB step needs eight more codes and code 10 has only 6.95 dB of gain
above it, and because a shorter first climb keeps its record within the CPU
budget. Starting at code 4 it ends at code 12, clear of code 15, where
under would be set. loop_wake starts near the window's centre, so any step
after the wake-up comes from the wake-up itself. Its tone is at 50 MHz as in the wake
bench, away from the 20 MHz clock, and its gain at code 8 is taken from the
record before en falls. Each bench is one start code, to keep a run within
5 CPU minutes.

Results
~~~~~~~

The figures come from ``signoff sim signoff/napdb.toml loop --corner tt``
and ``signoff sim signoff/napdb.toml loop_wake --corner tt`` on commit
5c51322, run side by side with the stepped sine's previous record, and from
``signoff sim signoff/napdb.toml loop_sine --corner tt`` on commit 63d97f3,
run alone. The CPU time is the ngspice run alone, from its deck's start to
the end of its log on one thread, and the macro's extraction adds about
15 s to each command.

==================== ========= ========= =========
Figure               loop      loop_sine loop_wake
==================== ========= ========= =========
settle_updates       16.15     10.15
steps_after          0         0         0
peak_mv              72.05     66.75
code                 10        12        8
over, under          0, 0      0, 0
step_settle_updates            12.40
code_before                    4         8
code_change                              0
t_ns                                     54.27
CPU time (s)         203       283       180
==================== ========= ========= =========

Every row of the loop is met: loop_settle and loop_sine_settle (at most 17
updates), loop_steps and loop_sine_steps (no step), loop_sine_step_settle
(17 updates), loop_wake_code (no code change) and loop_wake_time (250 ns).
The two-tone settles at code 10 after ten steps, as its level was chosen,
with the output at 72.05 mV inside the window. The sine settles at code 4,
and after the 10 dB step it climbs eight codes to code 12. After en was low
for 2 us, the loop keeps code 8 and makes no step, and the gain is back
within 0.2 dB 54 ns after en rises, against 57.7 ns at worst over the
corners in the wake bench.

The CPU time moves with the load on the machine by 15 % or more. The
stepped sine, the longest record, took 301 s beside the two other loop
benches in its 11 us form and 258 s alone, which is why its record was cut
to 10.4 us (see below). That record took 283 s alone, beside one
simulation of other work, so it stays close to the budget of 5 CPU
minutes.

Failures
~~~~~~~~

Logic that never moved
  While the bridging was first tried, a Verilog module with no
  ``timescale`` directive ran in d_cosim without ever changing an output.
  ivlng advances Icarus in whole units of the module's time unit, 1 s by
  default, so no clock edge was ever reached. The wrapper carries
  ``timescale 1ns/1ps``, which also means that the logic sees every input
  edge in whole nanoseconds. The same trial showed that ivlng opens the
  ``sim_args`` file exactly as named, adding no ``.vvp``.

Slow mixed-signal steps
  The first trials ran with ``trtol`` at 1, as XSPICE sets it, and with the
  other benches' 1 ns step limit. At the 36 s for 1 us that the copy with
  the logic and no detector took even at ``xtrtol=7``, a 12 us record would
  have run about 7 minutes before the detector added its own steps. Fix:
  ``xtrtol=7`` and a 5 ns limit, checked against a 1 ns limit above.

A sine that could not take its step
  From code 10 the gain can rise only 6.95 dB, so a loop that had climbed
  ten codes on a sine could not follow a 10 dB step down. The first level
  therefore put the sine at code 6 (81.4 mV of EMF, stepped at 6.0 us, a
  12 us record). That run met every row, settling in 12.15 updates and
  again in 12.40 after the step at code 14, but its ngspice run took 313 s
  beside the two other loop benches, over the 5 CPU minutes. A second run
  climbed to code 4 and stepped at 5.0 us in a 10.8 us record. Its step fell
  40 ns after an update had begun, and that update could not read lo on all
  8 clocks, so the loop settled again only 12.9 updates after the step and
  the record ended 640 ns after settled rose, which the script refused. Fix:
  the step falls 160 ns before an update ends, so that the detector is
  below its lower threshold from the first clock of the next update. At
  5.2 us in an 11 us record that run met every row but took 301 s beside
  the two other loop benches and 258 s alone. The sine's envelope is
  steady, so one update's end after settled rose shows a step as well as
  two. The sine is therefore watched for one update and 100 ns before the
  step and after settling again, and steps at 4.8 us in a 10.4 us record.

Detector awake too late
  With the first cut of the detector, loop_wake settled at code 8 before en
  fell and stepped down to code 7 at 6.26 us, the end of the third update
  after en rose at 5.0 us (code_change 1, t_ns 1274 on commit b66f700). A
  copy of the deck that also saved the detector's inner nodes showed hi
  high from 30 ns to 1.1 us after en rose. The hold node (``rssi``) was
  back at 0.48 V within 10 ns and at 0.69 V after 200 ns, but the two
  replica nodes (``xrssi.thi``, ``xrssi.tlo``) rose together only to 0.47 to
  0.56 V over the first 600 ns, against 0.77 V and 0.68 V before en fell. A
  second copy, with en low from 0.2 to 1.2 us and the PMOS threshold
  mirror's gate (``xrssi.vbp``) saved, gave the cause. While en is low that
  gate is held at vdd, and after en rises only the 5 uA feed pulled it down
  across the gates of 19 PMOS units of 4 by 16 um: 1.46 V after 200 ns,
  1.01 V after 400 ns, 0.72 V after 600 ns and its 0.54 V after about 1 us.
  Until then the taps carried no threshold current (``xrssi.qhi`` and
  ``xrssi.qlo`` both near 1.0 V, against 1.33 V and 1.23 V when settled), so
  the two thresholds lay on the detector's rest level and any signal read
  as hi, past the logic's two quiet updates (800 ns). Fix, in the detector:
  threshold units of 2 by 8 um (RSSI detector, "Threshold mirror slow to
  wake", commit fb22d77). With it the loop keeps its code over the
  power-down, as in the table above.
