* napdb level detector
.subckt napdb_rssi outp outn clk en ibias hi lo rssi vdd vss

* enable buffers
xeb1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the en pin
xeb1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ l 0.25 against leakage while off
xeb2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xeb1n
xeb2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xeb1p

* clock gate
* The en device sits at the bottom of the stack, so a running clock only moves the
* node between the two devices once and draws nothing while en is low.
xcgna ckn clk cgm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the inverter's NMOS
xcgnb cgm eni vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xcgna
xcgpa ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ l 0.25 as xeb1p
xcgpb ckn eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xcgpa
xck1n ck ckn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ buffer
xck1p ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ buffer
xck2n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both tails and the eight resets
xck2p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xck2n

* reference and its power-down
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 10 uA reference, one tail unit
xrefon ibias eni vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, so it passes the gate voltage exactly
xrefoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns every tail and sink off while en is low

* preamplifier tails, 30 uA a side
xtp1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit, low Vdsat for V_cm of 0.94 V
xtp2 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtp1
xtp3 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtp1
xtn1 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtp1
xtn2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtp1
xtn3 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtp1

* preamplifier
* Offset by hand from the kit's vth0 slopes (3.4 mV um for nfet_01v8, 5.5 for the lvt,
* 5.9 for pfet_01v8), referred to the input through the detector's 2.5 mV a mV: the pair's
* 20 um2 each give 1.1 mV sigma, the followers against their replicas 1.5 mV, a comparator
* 1.2 mV and a threshold's current 1 mV. The chain is near 2.4 mV sigma, so 3 sigma is
* 1.0 dB of the 63 mV threshold against the 0.5 dB budget. A larger pair would load the
* outputs beyond 150 fF, so the followers and comparators are the place to gain.
xinp an outp sp vss sky130_fd_pr__nfet_01v8 w=30 l=0.67 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ regular Vt, better matching and more drain headroom at high V_cm than lvt
xinn ap outn sn vss sky130_fd_pr__nfet_01v8 w=30 l=0.67 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xinp
xdeg sp sn vss sky130_fd_pr__res_high_po_0p35 l=0.2 $ joins the two sides' sources, since the gain needs the pair's whole gm
xlp ap top vss sky130_fd_pr__res_high_po_1p41 l=105 $ about 24 kohm, 0.68 V at 28 uA, which keeps the pair out of triode at the upper threshold at tt
xln an top vss sky130_fd_pr__res_high_po_1p41 l=105 $ as xlp
xhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 55 mV at 56 uA, l 0.5 keeps its leakage low while off
xapoff ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the followers' gates low while off
xanoff an enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xapoff

* threshold taps
* Each tap is the preamplifier's common mode plus its current times half the tap resistor,
* so its replica follower sees exactly the detector's quiescent level plus the threshold.
xthp ap qhi vss sky130_fd_pr__res_high_po_0p35 l=222 $ 222 kohm, 45 mV of threshold a unit at the hold node
xthn an qhi vss sky130_fd_pr__res_high_po_0p35 l=222 $ as xthp
xtlp ap qlo vss sky130_fd_pr__res_high_po_0p35 l=222 $ as xthp
xtln an qlo vss sky130_fd_pr__res_high_po_0p35 l=222 $ as xthp

* threshold currents
xfeed vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into ten units
xpd0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of 0.5 uA; 16 um2, so that the mirror's gate comes down within 0.25 us of wake
xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpd9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xvbpoff vbp eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ units off while en is low
xih0 qhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper threshold, a unit each
xih1 qhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xih0
xih2 qhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xih0
xih3 qhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xih0
xih4 qhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xih0
xil0 qlo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower threshold, a unit each
xil1 qlo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xil0
xil2 qlo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xil0

* bleed bias
xpb vbb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xdb vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA, long so that the sinks match; 5 um2, so that the bleed is back 0.45 us after wake
xvbboff vbb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sinks off while en is low

* detector
* The hold node carries both comparators, so it gets twice a replica's capacitor and bleed.
* Each comparator then kicks all three nodes alike, and 1.28 dB steps settle at 0.25 V/us.
xfdp vdd ap rssi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the hold node above the sinks' Vdsat at ss_cold
xfdn vdd an rssi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfdp
xbd1 rssi vbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed, 0.5 uA a sink
xbd2 rssi vbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1
xchd rssi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ hold capacitor, 2 pF
xdoff rssi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp while off, l 0.5 so that it leaks little onto the hold node

* replicas with the thresholds
* Each replica is half the detector on its tap, at the same current density, so that after
* wake-up all three nodes rise together from vss.
xfhp vdd qhi thi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xfdp
xfhn vdd qhi thi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xfdp
xbh thi vbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1
xchh thi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, half of xchd
xhoff thi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdoff
xflp vdd qlo tlo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xfdp
xfln vdd qlo tlo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xfdp
xbl tlo vbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbd1
xchl tlo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xchh
xloff tlo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdoff

* upper comparator
* The side whose input is lower wins, so hon rises when the hold node is above thi.
xhtl hts ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, l 0.25 against leakage while off
xhi1 hxp rssi hts vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2, about 2.9 mV sigma of the pair at the hold node
xhi2 hxn thi hts vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xhi1
xhc1 hop hon hxp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xhc2 hon hop hxn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xhn1 hop hon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
xhn2 hon hop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
xhr1 hop ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xhr2 hon ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xhr3 hxp ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xhr4 hxn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset

* upper set-reset latch, set by hon
xhsa1 hsm hop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xhsa2 hq hqb hsm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xhsa3 hq hop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xhsa4 hq hqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xhsb1 hsn hon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xhsb2 hqb hq hsn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xhsb3 hqb hon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xhsb4 hqb hq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor

* hi output, low while en is low
xhoa hom hqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor with enb
xhob hi enb hom vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor with enb
xhoc hi hqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor with enb
xhod hi enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor with enb

* lower comparator
* lop rises when the hold node is below tlo.
xltl lts ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xhtl
xli1 lxp rssi lts vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xhi1
xli2 lxn tlo lts vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xhi1
xlc1 lop lon lxp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xlc2 lon lop lxn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xln1 lop lon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
xln2 lon lop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
xlr1 lop ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xlr2 lon ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xlr3 lxp ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xlr4 lxn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset

* lower set-reset latch, set by lop
xlsa1 lsm lon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xlsa2 lq lqb lsm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xlsa3 lq lon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xlsa4 lq lqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xlsb1 lsn lop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xlsb2 lqb lq lsn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xlsb3 lqb lop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor
xlsb4 lqb lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor

* lo output, low while en is low
xloa lom lqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor with enb
xlob lo enb lom vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor with enb
xloc lo lqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor with enb
xlod lo enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nor with enb
.ends napdb_rssi
