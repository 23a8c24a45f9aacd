napdb closed gain loop from reset on a tone stepped 10 dB down
.include cells/napdb.spice
.include cells/napdb_rssi.spice
.include benches/agc_logic.spice

* EMF before the step, tone, step and record length, set with --at
.param tone_mv=109.4
.param tone_mhz=20
.param step_us=4.8
.param step_db=-10
.param stop_us=10.4

* supply and references
.include benches/supply.spice
iref_rssi ref rbias 10u

* floating source, 100 ohm per leg, its level stepped in 1 ns
vlevel level 0 pwl(0 1 {step_us * 1u} 1 {step_us * 1u + 1n} {pow(10, step_db / 20)})
bemf sp sn v = v(level) * tone_mv / 1000 * sin(2 * pi * tone_mhz * 1e6 * time)
rsp sp inp 100
rsn sn inn 100

* 20 MHz clock and the chip enable through 1 kohm, 200 ps edges
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclk clks clk 1k
ven ens 0 {vdd}
ren ens en 1k

* reset released at 100 ns with the loop on from code 0
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vagc agc_en 0 {vdd}
vcode code_in 0 0

xdut inp inn outp outn g0 g1 g2 g3 en ibias vdd vss napdb
xrssi outp outn clk en rbias hi lo rssi vdd vss napdb_rssi
xagc clk rst_n en agc_en hi lo code_in code_in code_in code_in g0 g1 g2 g3 settled over under agc_logic

* next stages: the ADC on the outputs and on rssi, the logic's inputs on hi and lo
coutp outp 0 250f
coutn outn 0 250f
chi hi 0 5f
clo lo 0 5f
crssi rssi 0 50f

* The control section can't read a .param, so a spare source carries the record length.
vstop stop 0 {stop_us * 1u}

.option num_threads=1

* KLU solves the extracted macro about a sixth faster than the default solver here.
.option klu

.control
set wr_singlescale
set wr_vecnames

* Keep the analog time step control of the other benches, because with XSPICE
* parts ngspice lowers trtol from 7 to 1.
set xtrtol=7

let stop = @vstop[dc]
save outp outn level rst_n settled over under xagc.g0s xagc.g1s xagc.g2s xagc.g3s vdd
tran 1n $&stop 0 5n
let out = v(outp) - v(outn)
let level = v(level)
let reset = v(rst_n)
let bit0 = v(xagc.g0s)
let bit1 = v(xagc.g1s)
let bit2 = v(xagc.g2s)
let bit3 = v(xagc.g3s)
let settled_flag = v(settled)
let over_flag = v(over)
let under_flag = v(under)
let supply = v(vdd)
wrdata loop_sine.dat out level reset bit0 bit1 bit2 bit3 settled_flag over_flag under_flag supply
.endc
