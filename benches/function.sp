napdb whole circuit stepped through codes 0 to 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source at 20 MHz, 100 ohm per leg
vemf sp sn dc 0 sin(0 10m 20meg)
rsp sp inp 100
rsn sn inn 100

* count the code up by one every 250 ns, 200 ps edges
vg0 g0s 0 pulse(0 {vdd} 250n 200p 200p 249.8n 500n)
vg1 g1s 0 pulse(0 {vdd} 500n 200p 200p 499.8n 1u)
vg2 g2s 0 pulse(0 {vdd} 1u 200p 200p 999.8n 2u)
vg3 g3s 0 pulse(0 {vdd} 2u 200p 200p 1999.8n 4u)
ven ens 0 {vdd}
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save outp outn sp sn g0 g1 g2 g3 vdd
tran 0.5n 4u 0 1n
let out = v(outp) - v(outn)
let emf = v(sp) - v(sn)
let g0 = v(g0)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let supply = v(vdd)
wrdata function.dat out emf g0 g1 g2 g3 supply
.endc
