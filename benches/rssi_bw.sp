napdb bandwidth at code 15 with and without the level detector on its outputs
.include cells/napdb.spice
.include cells/napdb_rssi.spice

* supply and references
.include benches/supply.spice
iref2 ref ibias2 {ibias}
irssi ref ibias_rssi 10u

* floating sources, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100
vemf2 sp2 sn2 dc 0 ac 1
rsp2 sp2 inp2 100
rsn2 sn2 inn2 100

* gain pins at code 15 and enables, levels taken from the supply
eg1 g1s 0 vdd 0 1
een ens 0 vdd 0 1
rg0 g1s g0 1k
rg1 g1s g1 1k
rg2 g1s g2 1k
rg3 g1s g3 1k
ren1 ens en 1k
rg02 g1s g02 1k
rg12 g1s g12 1k
rg22 g1s g22 1k
rg32 g1s g32 1k
ren2 ens en2 1k

* detector's clock held low, so that its comparators sit in reset
vck cks 0 0
rck cks clk 1k
ren3 ens en3 1k

* the amplifier alone, and the amplifier with the detector
xbare inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb
xamp inp2 inn2 outp2 outn2 g02 g12 g22 g32 en2 ibias2 vdd vss napdb
xrssi outp2 outn2 clk en3 ibias_rssi hi lo rssi vdd vss napdb_rssi

* next stage
coutp outp 0 250f
coutn outn 0 250f
coutp2 outp2 0 250f
coutn2 outn2 0 250f
chi hi 0 5f
clo lo 0 5f
crssi rssi 0 50f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save outp outn outp2 outn2
ac dec 50 1meg 20g
let gain = mag(v(outp, outn))
let gain_rssi = mag(v(outp2, outn2))
wrdata bw.dat gain gain_rssi
.endc
