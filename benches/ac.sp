napdb frequency response at codes 0 and 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg
vemf sp sn dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* source capacitance, switched in for the last sweep
cinp inp 0 0
cinn inn 0 0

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
save outp outn

* sweep each edge code from the source
foreach code 0 15
  let bit = $code / 15
  alter eg0 gain = $&bit
  alter eg1 gain = $&bit
  alter eg2 gain = $&bit
  alter eg3 gain = $&bit
  ac dec 50 1meg 20g
  let gain = mag(v(outp, outn))
  wrdata ac_c{$code}.dat gain
end

* sweep code 15 again with 2 pF from each source leg to ground
alter eg0 gain = 1
alter eg1 gain = 1
alter eg2 gain = 1
alter eg3 gain = 1
alter cinp capacitance = 2p
alter cinn capacitance = 2p
ac dec 50 1meg 20g
let gain = mag(v(outp, outn))
wrdata ac_c15_2pf.dat gain
.endc
