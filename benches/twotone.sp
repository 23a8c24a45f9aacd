napdb two-tone intermodulation
.include cells/napdb.spice

* code under test, tone level at the pins and tone frequencies, set with --at
.param code=15
.param tone_mv=15
.param low_mhz=19
.param high_mhz=21
.param points=250

* supply and reference
.include benches/supply.spice

* Both tones come from one floating source. ngspice's am() gives no usable
* waveform, so a behavioural source adds them, and the node unit carries its
* AC stimulus for the scaling run.
vunit unit 0 dc 0 ac 1
vlow low 0 dc 0
vhigh high 0 dc 0
bemf sp sn v = v(unit) + v(low) * sin(2 * pi * low_mhz * 1e6 * time) + v(high) * sin(2 * pi * high_mhz * 1e6 * time)
rsp sp inp 100
rsn sn inn 100

* gain pins and enable, levels taken from the supply
.include benches/code.spice
een ens 0 vdd 0 1
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* The control section can't read a .param, so spare sources carry the tone level and frequencies.
vtone tone 0 {tone_mv / 1000}
vflow flow 0 {low_mhz * 1e6}
vfhigh fhigh 0 {high_mhz * 1e6}
vpoints points 0 {points}

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames

* scale each tone so that the pins see tone_mv
let f_low = @vflow[dc]
let f_high = @vfhigh[dc]
let points = @vpoints[dc]
save inp inn
ac lin 3 $&f_low $&f_high
let divider = mag(v(inp, inn))
let tone_v = @vtone[dc]
let low_emf = tone_v / divider[0]
let high_emf = tone_v / divider[2]
alter vlow dc = $&low_emf
alter vhigh dc = $&high_emf

* Settle 0.5 us, then record two periods of the tone spacing, so that both
* tones and their products fall on bins of half the spacing, with 250 steps
* a cycle of the upper tone.
let record = 2 / (f_high - f_low)
let stop = 0.5u + record
let start = 0.45u
let step = 1 / (points * f_high)
save outp outn inp inn
tran $&step $&stop $&start $&step
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
wrdata twotone.dat out pin
.endc
