napdb gain against code at 20 MHz
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* gain pins and enable, levels taken from the supply
.param code=0
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn

* step through the codes, one AC point each
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter eg0 gain = $&bit0
  alter eg1 gain = $&bit1
  alter eg2 gain = $&bit2
  alter eg3 gain = $&bit3
  ac lin 1 20meg 20meg
  let code = $code + 0 * real(frequency)
  let gain_emf = mag(v(outp, outn))
  let gain_pin = mag(v(outp, outn) / v(inp, inn))

  * start the file afresh at code 0, then append
  if $code = 0
    unset appendwrite
  else
    set appendwrite
  end
  wrdata gain.dat code gain_emf gain_pin
end
.endc
