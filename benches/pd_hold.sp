napdb power-down tie hold after enable
.include cells/napdb_pd.spice

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* vbn from a diode like the mirror's, through its filter, into the tails'
* gates (13 pF, from the same AC run as the loads below), so that the kick
* device sees the bias and load it has in the macro
vref ref 0 {vdd}
.param ibias=20u
iref ref nbias {ibias}
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=1.5 ad=3.05 as=3.05 pd=21.58 ps=21.58
rfil nbias vbn 3.5k
cvbn vbn 0 13p

* enable low for 1 us, then high, 200 ps edge through 1 kohm
ven ens 0 pulse(0 {vdd} 1u 200p 200p 10u 20u)
ren ens en 1k

xdut en en_x inp inn outp outn vbn vdd vss napdb_pd

* The array's load on each node, from an AC run of the extracted array at
* tt with the four signal nodes driven together: 2.06 pF on each input at
* code 15 and 2.17 pF on each output at code 0, so 2.2 pF on all four, and
* 425 fF of footer gates and bus on en_x. The resistors only set the
* floating nodes' operating point, with a time constant of 220 us.
cinp inp 0 2.2p
cinn inn 0 2.2p
coutp outp 0 2.2p
coutn outn 0 2.2p
rinp inp 0 100meg
rinn inn 0 100meg
routp outp 0 100meg
routn outn 0 100meg
cenx en_x 0 430f

.option num_threads=1

.control
save en xdut.hold xdut.tie vdd
tran 0.1n 1.3u

* The markers start outside any real answer, so a failed measure prints
* nothing.
let half = 0.5 * v(vdd)[0]
let t_en = -1
let t_on = -1
let t_off = -1
let t_tie = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_on when v(xdut.hold)=$&half rise=1
meas tran t_off when v(xdut.hold)=$&half fall=1
meas tran t_tie when v(xdut.tie)=$&half fall=1
if t_en > 0.9e-6
  if t_on > t_en
    if t_off > t_on
      let hold_ns = 1e9 * (t_off - t_en)
      let rise_ns = 1e9 * (t_on - t_en)
      echo hold_ns = $&hold_ns
      echo rise_ns = $&rise_ns
    end
  end
  if t_tie > t_en
    let tie_ns = 1e9 * (t_tie - t_en)
    echo tie_ns = $&tie_ns
  end
end
.endc
.end
