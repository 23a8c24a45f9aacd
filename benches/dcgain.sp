napdb incremental gain at DC and at 1 kHz, from the source EMF and from the pins
.include cells/napdb.spice

.param code=15

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* gain pins and enable, levels taken from the supply
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
* slopes about zero from a 1 mV step either side
save inp inn outp outn
dc vemf -1m 1m 1m
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
let gain_emf_dc = (out[2] - out[0]) / 2m
let gain_pin_dc = (out[2] - out[0]) / (pin[2] - pin[0])
echo gain_emf_dc = $&gain_emf_dc
echo gain_pin_dc = $&gain_pin_dc

* small-signal gain at 1 kHz
ac lin 1 1k 1k
let gain_emf_ac = mag(v(outp) - v(outn))
let gain_pin_ac = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo gain_emf_ac = $&gain_emf_ac
echo gain_pin_ac = $&gain_pin_ac
.endc
