napdb start-up from a supply ramp, codes 0 and 15
.include cells/napdb.spice

* supply and reference ramp from 0 in 1 us, ibias set with --at
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
vref ref 0 pwl(0 0 1u {vdd})
.param ibias=20u
iref ref ibias pwl(0 0 1u {ibias})

* floating source at 50 MHz, 100 ohm per leg, 2 pF per leg to ground
vemf sp sn dc 0 sin(0 10m 50meg)
rsp sp inp 100
rsn sn inn 100
cinp inp 0 2p
cinn inn 0 2p

* Gain pins and enable follow the supply, so that no pin rises above it.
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
save outp outn sp sn vdd

* ramp at each edge code
foreach code 0 15
  let bit = $code / 15
  alter eg0 gain = $&bit
  alter eg1 gain = $&bit
  alter eg2 gain = $&bit
  alter eg3 gain = $&bit
  tran 0.5n 2.5u 0 0.5n
  let out = v(outp) - v(outn)
  let emf = v(sp) - v(sn)
  let supply = v(vdd)
  wrdata startup_c{$code}.dat out emf supply
end
.endc
