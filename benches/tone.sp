napdb single-tone compression
.include cells/napdb.spice

* code under test, tone level at the pins and tone frequency, set with --at
.param code=15
.param tone_mv=15
.param tone_mhz=20

* supply and reference
.include benches/supply.spice

* floating source, 100 ohm per leg
vunit unit 0 dc 0 ac 1
vlevel level 0 dc 0
bemf sp sn v = v(unit) + v(level) * sin(2 * pi * tone_mhz * 1e6 * time)
rsp sp inp 100
rsn sn inn 100

* gain pins and enable, levels taken from the supply
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* The control section can't read a .param, so spare sources carry the level and frequency.
vtone tone 0 {tone_mv / 1000}
vfreq freq 0 {tone_mhz * 1e6}

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames

* scale the tone so that the pins see tone_mv at small signal
let f_tone = @vfreq[dc]
save inp inn
ac lin 1 $&f_tone $&f_tone
let divider = mag(v(inp, inn))
let tone_v = @vtone[dc]
let emf = tone_v / divider
alter vlevel dc = $&emf

* settle 0.5 us, then record ten cycles with 250 steps a cycle
let stop = 0.5u + 10 / f_tone
let start = 0.45u
let step = 1 / (250 * f_tone)
save outp outn inp inn sp sn
tran $&step $&stop $&start $&step
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
let emf = v(sp) - v(sn)
wrdata tone.dat out pin emf
.endc
