napdb wake-up after short off times, codes 0 and 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source at 50 MHz, 100 ohm per leg, 2 pF per leg to ground
vemf sp sn dc 0 sin(0 10m 50meg)
rsp sp inp 100
rsn sn inn 100
cinp inp 0 2p
cinn inn 0 2p

* gain pins from the supply
.param code=0
.include benches/code.spice

* Enable starts high, so that the operating point is the settled active state, and is
* then taken low for 20, 45, 70 and 150 ns, each followed by 500 ns on. Edges are 200 ps.
ven ens 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd}
+ 570n {vdd} 570.2n 0 615n 0 615.2n {vdd}
+ 1115n {vdd} 1115.2n 0 1185n 0 1185.2n {vdd}
+ 1685n {vdd} 1685.2n 0 1835n 0 1835.2n {vdd})
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save outp outn sp sn en vdd

* toggle enable at each edge code
foreach code 0 15
  let bit = $code / 15
  alter eg0 gain = $&bit
  alter eg1 gain = $&bit
  alter eg2 gain = $&bit
  alter eg3 gain = $&bit
  tran 0.5n 2335n 0 0.5n
  let out = v(outp) - v(outn)
  let emf = v(sp) - v(sn)
  let en_pin = v(en)
  let supply = v(vdd)
  wrdata rewake_c{$code}.dat out emf en_pin supply
end
.endc
