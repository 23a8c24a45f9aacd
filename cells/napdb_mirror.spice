* napdb tail mirror
.subckt napdb_mirror ibias vbn vdd vss

* reference diode
* No footer twin is needed, because the footers sit above the tails and every tail source
* is at vss like this one's.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=1.5 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ one tail finger, so each tail carries about five times ibias

* vbn filter
xrfil ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ 3.5 kohm into about 18 pF of gates, pole near 2.5 MHz, so the bias settles within 0.45 us of wake
.ends napdb_mirror
