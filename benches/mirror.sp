napdb tail mirror matching
.include cells/napdb_mirror.spice
.include cells/napdb_cell.spice

* supply and reference
.include benches/supply.spice

xdut ibias vbn vdd vss napdb_mirror

* unit tail as in the array, its drain held at vbn's own voltage
xtail drain vbn vss vss sky130_fd_pr__nfet_01v8 w=52.5 l=1.5 nf=5 ad=9.14 as=9.14 pd=64.74 ps=64.74
ehold drain vss vbn vss 1

* The same tail in circuit: a Gm-mode cell with its gates and drains at V_cm,
* which a self-biased load-mode cell gives. Its vss current is its tail's.
xload opl onl opl onl vss vbn vdd vdd vss napdb_cell
xgm gp gn dp dn vdd vbn vdd vdd cell_vss napdb_cell
vgp gp 0 0.9
vgn gn 0 0.9
vdp dp 0 0.9
vdn dn 0 0.9
vcell cell_vss vss 0

.option num_threads=1

.control
op
let vcm = v(opl)
alter vgp dc = vcm
alter vgn dc = vcm
alter vdp dc = vcm
alter vdn dc = vcm
op

* The markers start outside any real answer, so a failed operating point
* prints nothing.
let tail_ua = -1
let ibias_ua = -1
let circuit_ua = -1
let tail_ua = -1e6 * i(ehold)
let ibias_ua = -1e6 * i(vref)
let circuit_ua = 1e6 * i(vcell)
if ibias_ua > 1
  if tail_ua > 1
    let ratio_err_pct = 100 * abs(tail_ua / (5 * ibias_ua) - 1)
    let vbn_mv = 1000 * v(vbn)
    echo tail_ua = $&tail_ua
    echo vbn_mv = $&vbn_mv
    echo ratio_err_pct = $&ratio_err_pct
  end
  if circuit_ua > 1
    let circuit_err_pct = 100 * (circuit_ua / (5 * ibias_ua) - 1)
    echo circuit_ua = $&circuit_ua
    echo circuit_err_pct = $&circuit_err_pct
  end
end
.endc
.end
