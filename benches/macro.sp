napdb macro bandwidth at code 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* gain pins high for code 15, enable high
.param code=15
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
save outp outn
ac dec 100 1meg 5g
let gain_db = db(v(outp, outn))

* The markers start below any real answer, so a failed measure prints nothing.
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
