napdb two-tone intermodulation at 19 and 21 MHz
.include cells/napdb.spice

* code under test and tone level at the pins, set with --at code=N and --at tone_mv=L
.param code=15
.param tone_mv=15

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref 0 {vdd}
iref ref ibias 20u

* Both tones come from one floating source. ngspice's am() gives no usable
* waveform, so a behavioural source adds them, and the node unit carries its
* AC stimulus for the scaling run.
vunit unit 0 dc 0 ac 1
vlow low 0 dc 0
vhigh high 0 dc 0
bemf sp sn v = v(unit) + v(low) * sin(2 * pi * 19meg * time) + v(high) * sin(2 * pi * 21meg * time)
rsp sp inp 100
rsn sn inn 100

* gain pins and enable, levels taken from the supply
eg0 g0s 0 vdd 0 {floor(code) - 2 * floor(code / 2)}
eg1 g1s 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
eg2 g2s 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
eg3 g3s 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
een ens 0 vdd 0 1
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
ren ens en 1k

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb

* The control section can't read a .param, so this spare source carries the tone level.
vtone tone 0 {tone_mv / 1000}

* next stage
coutp outp 0 250f
coutn outn 0 250f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames

* scale each tone so that the pins see tone_mv
save inp inn
ac lin 3 19meg 21meg
let divider = mag(v(inp, inn))
let tone_v = @vtone[dc]
let low_emf = tone_v / divider[0]
let high_emf = tone_v / divider[2]
alter vlow dc = $&low_emf
alter vhigh dc = $&high_emf

* settle 0.5 us, then record the last 1 us for 1 MHz bins
save outp outn inp inn
tran 0.2n 1.5u 0.45u 0.2n
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
wrdata twotone.dat out pin
.endc
