napdb level detector alone on a source at the amplifier's output common mode
.include cells/napdb_rssi.spice

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref 0 {vdd}
iref ref ibias 10u

* V_cm of the amplifier at tt (cell bench, vcm_v)
.param vcm = 1.309
vcm cm 0 {vcm}

* source amplitudes, set by the control section
* asin is the sine's peak differential EMF, atwo the two-tone's peak (each tone half of it),
* and ssel turns on the 1.28 dB step down at 600 ns.
vasin asin 0 dc 0
vfsin fsin 0 dc 20e6
vatwo atwo 0 dc 0
vssel ssel 0 dc 0
vshape shape 0 pwl(0 0 600n 0 600.2n 1)
vac eac 0 dc 0 ac 1
bemf emf 0 v = v(eac) + v(asin) * (1 - v(ssel) * v(shape) * 0.13715) * sin(6.283185307 * v(fsin) * time)
+ + 0.5 * v(atwo) * (sin(6.283185307 * 19e6 * time) + sin(6.283185307 * 21e6 * time))

* floating source, 250 ohm per leg as the amplifier's output at code 15
bsp sp cm v = 0.5 * v(emf)
bsn sn cm v = -0.5 * v(emf)
rsp sp outp 250
rsn sn outn 250

* ADC input on each output
coutp outp 0 250f
coutn outn 0 250f

* pin currents, for the input capacitance
vmp outp dp 0
vmn outn dn 0

* clock with rising edges at 10 ns + k 50 ns, and enable
vck cks 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
ven ens 0 dc {vdd}
rck cks clk 1k
ren ens en 1k

xdut dp dn clk en ibias hi lo rssi vdd vss napdb_rssi

* logic inputs and the ADC's sampling input
chi hi 0 5f
clo lo 0 5f
crssi rssi 0 50f

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save hi lo rssi vdd i(vsup)
let supply_dc = @vsup[dc]
set supply_dc = "$&supply_dc"
let half = supply_dc / 2
set half = "$&half"

* thresholds by bisection, each step one transient
* Searches 1 and 3 look for the amplitude at which hi first fires on any clock of the record,
* 2 and 4 for the one below which lo is high on every clock; 1 and 2 use a 20 MHz sine, 3 and
* 4 the 19 and 21 MHz two-tone. The record is the decisions from 110 ns on: 8 clocks for the
* sine and 10 for the two-tone, which holds one whole beat with its peak at 500 ns.
foreach search 1 2 3 4
  set lower = 45e-3
  set upper = 180e-3
  if $search < 3
    set stop = 510n
  else
    set stop = 610n
  end
  repeat 8
    let amplitude = sqrt($lower * $upper)
    if $search < 3
      alter vasin dc = $&amplitude
      alter vatwo dc = 0
    else
      alter vasin dc = 0
      alter vatwo dc = $&amplitude
    end
    tran 0.5n $stop 0 0.25n
    meas tran hi_top max v(hi) from=115n to=$stop
    meas tran lo_bottom min v(lo) from=115n to=$stop
    let crossed = lo_bottom lt $half
    if $search = 1
      let crossed = hi_top gt $half
    end
    if $search = 3
      let crossed = hi_top gt $half
    end
    if crossed > 0.5
      set upper = "$&amplitude"
    else
      set lower = "$&amplitude"
    end
  end
  * The first vector of a new plot is its scale, so the search number leads each row.
  setplot new
  let search = $search
  let lower = $lower
  let upper = $upper
  wrdata search_{$search}.dat lower upper
end

* ripple at 10 MHz near the window's centre
alter vatwo dc = 0
alter vasin dc = 80e-3
alter vfsin dc = 10e6
tran 0.5n 610n 0 0.25n
let level = v(rssi)
wrdata ripple.dat level

* 1.28 dB step down at 600 ns, 20 MHz, and the active supply current
alter vfsin dc = 20e6
alter vssel dc = 1
tran 0.5n 1610n 0 0.25n
let level = v(rssi)
let i_supply = -i(vsup)
let supply = v(vdd)
wrdata step.dat level i_supply supply

* supply current with en low and the clock running
alter vssel dc = 0
alter vasin dc = 0
alter ven dc = 0
tran 0.5n 310n 0 0.25n
let i_supply = -i(vsup)
let supply = v(vdd)
let hi_pin = v(hi)
let lo_pin = v(lo)
wrdata off.dat i_supply supply hi_pin lo_pin

* pin transfer and input capacitance with en high, from AC
alter ven dc = $supply_dc
save dp dn i(vmp)
ac dec 40 1meg 1g
let pin_gain = mag(v(dp) - v(dn))
let i_real = real(i(vmp))
let i_imag = imag(i(vmp))
let v_real = real(v(dp))
let v_imag = imag(v(dp))
wrdata ac.dat pin_gain i_real i_imag v_real v_imag
.endc
