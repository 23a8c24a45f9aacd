* napdb tail mirror
.subckt napdb_mirror ibias vbn vdd vss

* reference diode
* No footer twin is needed, because the footers sit above the tails and every tail source
* is at vss like this one's.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ one tail finger, so each tail carries about three times ibias

* vbn filter
xrfil ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm into about 5 pF of gates, pole near 3 MHz
.ends napdb_mirror
