napdb wake-up from enable, codes 0 and 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source at 50 MHz, 100 ohm per leg, 2 pF per leg to ground
vemf sp sn dc 0 sin(0 10m 50meg)
rsp sp inp 100
rsn sn inn 100
cinp inp 0 2p
cinn inn 0 2p

* gain pins from the supply, enable low for 2 us
.param code=0
.include benches/code.spice
ven ens 0 pulse(0 {vdd} 2u 200p 200p 10u 20u)
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save outp outn sp sn inp inn en vdd ref i(vsup) i(vref)

* keep the last 1 us off and 1 us on at each edge code
foreach code 0 15
  let bit = $code / 15
  alter eg0 gain = $&bit
  alter eg1 gain = $&bit
  alter eg2 gain = $&bit
  alter eg3 gain = $&bit
  tran 0.5n 3u 0.95u 0.5n
  let out = v(outp) - v(outn)
  let emf = v(sp) - v(sn)
  let cm_in = (v(inp) + v(inn)) / 2
  let en_pin = v(en)
  let supply = v(vdd)
  let i_supply = -i(vsup)
  let p_total = -v(vdd) * i(vsup) - v(ref) * i(vref)
  wrdata wake_c{$code}.dat out emf cm_in en_pin supply i_supply p_total
end
.endc
