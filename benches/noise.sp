napdb input-referred noise at 10 MHz, code 15
.include cells/napdb.spice

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg, the legs kept silent
vemf sp sn dc 0 ac 1
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0

* gain pins at code 15 and enable, levels taken from the supply
.param code=15
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* next stage
coutp outp 0 250f
coutn outn 0 250f

* KLU gives wrong .noise results, so keep the sparse solver
.option sparse num_threads=1

.control
set wr_singlescale
set wr_vecnames

* output noise, and ngspice's own input referral for a cross-check
noise v(outp, outn) vemf lin 1 10meg 10meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum

* gain from the source at the same frequency
save outp outn
ac lin 1 10meg 10meg
let gain = mag(v(outp, outn))
wrdata noise_gain.dat gain
.endc
