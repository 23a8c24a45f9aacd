* napdb unit cell
.subckt napdb_cell inp inn outp outn a vbn en_x vdd vss

* switch control
xinvn an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
xinvp an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ l 0.25, since at 0.15 it leaks 37 nA at ff_hot

* gate A to inp in Gm mode, to outn in load mode
* The PMOS half does most of the work, because V_cm sits 0.3 to 0.7 V below vdd.
xsain inp a ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at ss_cold where V_cm is lowest
xsaip inp an ga vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron against the output capacitance it adds
xsaon outn an ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsain
xsaop outn a ga vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsaip

* gate B to inn in Gm mode, to outp in load mode
xsbin inn a gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsain
xsbip inn an gb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsaip
xsbon outp an gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsain
xsbop outp a gb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsaip

* inverter pair
xna outn ga s vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.09 as=2.18 pd=4.33 ps=8.66 $ 33 uA a side in strong enough inversion for IM3 at ss_cold, margin 90 mV there
xnb outp gb s vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.09 as=2.18 pd=4.33 ps=8.66 $ matches xna
xpa outn ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.3 l=0.35 nf=2 ad=1.93 as=3.86 pd=7.23 ps=14.46 $ width in step with the pair current, so V_cm stays at 1.31 V at tt
xpb outp gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.3 l=0.35 nf=2 ad=1.93 as=3.86 pd=7.23 ps=14.46 $ matches xpa

* adaptive bias
xabua vdd ga xa vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=0.35 nf=2 ad=1.2 as=2.39 pd=4.71 ps=9.41 $ alpha = 1.1, stays saturated
xabla xa gb s vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.09 as=2.18 pd=4.33 ps=8.66 $ equals the pair, triode at rest
xabub vdd gb xb vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=0.35 nf=2 ad=1.2 as=2.39 pd=4.71 ps=9.41 $ as xabua
xablb xb ga s vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=2 ad=1.09 as=2.18 pd=4.33 ps=8.66 $ as xabla

* tail and footer
xtail f vbn vss vss sky130_fd_pr__nfet_01v8 w=52.5 l=1.5 nf=5 ad=9.14 as=9.14 pd=64.74 ps=64.74 $ five reference fingers for 100 uA, and l 1.5 holds start-up near 200 ns at ss_cold
xfoot s en_x f vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=3 ad=0.81 as=0.81 pd=6.4 ps=6.4 $ above the tail for a small vbn kick at wake, 24 mV at ss_cold

* shunt feedback
xrfa outn ga vss sky130_fd_pr__res_high_po_0p35 l=200.03 $ 200 kohm, lowest law error with N_in = 7, the length extracted from a snake of eight 25.41 um segments
xrfb outp gb vss sky130_fd_pr__res_high_po_0p35 l=200.03 $ matches xrfa
.ends napdb_cell
