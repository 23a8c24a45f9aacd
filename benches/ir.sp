napdb array supply current and code 15 bandwidth, for the wire resistance study
.include cells/napdb_mirror.spice
.include cells/napdb_pd.spice

* supply and reference
* The array has a supply source of its own, so the figure leaves out the mirror's reference.
.include benches/supply.spice
varray vdd vdd_array 0

* floating source, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* gain pins high for code 15, enable high
.param code=15
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

* extracted array with the schematic mirror and power-down block
xarray inp inn outp outn g0 g1 g2 g3 vbn en_x vdd_array vss napdb_array
xmirror ibias vbn vdd vss napdb_mirror
xpd en en_x inp inn outp outn vbn vdd vss napdb_pd

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1 klu

.control

* array supply current
op

let supply_ma = varray#branch * 1000
if supply_ma > 0
  echo supply_ma = $&supply_ma
end

* Keep the operating point for napdb/drop.py, which reads the drop at the
* device terminals from it.
set filetype=ascii
write op.raw

* Save only the outputs from here, because the operating point keeps every node.
save outp outn

* Forty points 20 MHz apart keep the rc netlist near a minute. The first
* point is the 20 MHz reference of the ac bench, and the -3 dB crossing is
* interpolated between its neighbours as there.
ac lin 40 20meg 800meg
let gain_db = db(v(outp, outn))
let ref_db = -1000
let f3 = -1
meas ac ref_db find gain_db at=20meg
if ref_db > -100
  let target = ref_db - 3
  meas ac f3 when gain_db=$&target fall=1
end
if f3 > 20e6
  let bw_mhz = f3 / 1e6
  echo gain20_db = $&ref_db
  echo bw_mhz = $&bw_mhz
end
.endc
.end
