napdb unit cell fits for the model
* Run by the model bench (python3 -m napdb.model bench), which puts the
* sign-off header and netlist in place of the includes below.
.include cells/napdb_cell.spice
.include cells/napdb_mirror.spice

* supplies and reference, as in the gain bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.param ibias=20u
iref vref ibias {ibias}
xmirror ibias vbn vdd 0 napdb_mirror

* load-mode cell, self-biased, which sets V_cm
xbias opl onl opl onl 0 vbn vdd vdd 0 napdb_cell

* One differential control vd sets every drive below: half of it with each
* sign on the two sides, about the common mode vcm.
vcm cm 0 0.9
vd d 0 0

* Gm-mode cell: gates driven from vd (AC run 1, DC sweep), outputs held at
* V_cm and driven from vo in AC run 2
vo o 0 0
egp gp cm d 0 0.5
egn gn cm d 0 -0.5
vgp gpi gp 0
vgn gni gn 0
edp dp cm o 0 -0.5
edn dn cm o 0 0.5
vdp dpi dp 0
vdn dni dn 0
xgm gpi gni dpi dni vdd vbn vdd vdd 0 napdb_cell

* load-mode cell: outputs driven from vl, which reaches the gates through
* the cell's own switches
vl l 0 0
ecp cp cm l 0 -0.5
ecn cn cm l 0 0.5
vcp cpi cp 0
vcn cni cn 0
xload cm cm cpi cni 0 vbn vdd vdd 0 napdb_cell

* noise currents at the held outputs, as voltages across 1 ohm
hgp ngp 0 vdp 1
hgn ngn 0 vdn 1
hlp nlp 0 vcp 1
hln nln 0 vcn 1

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames

* common mode from the self-biased cell
op
let vcm_v = v(opl)
alter vcm dc = vcm_v
echo vcm_v = $&vcm_v

* operating point at V_cm, for the record
op
let tail_ua = 1e6 * @m.xgm.xtail.msky130_fd_pr__nfet_01v8[id]
echo tail_ua = $&tail_ua
let vcm_check = v(cm)
wrdata model_op.dat vcm_check tail_ua

* AC run 1: gates driven, outputs held (currents into the cell at each pin)
alter vd ac = 1
alter vo ac = 0
alter vl ac = 1
ac dec 20 1meg 4g
let in_re = real(i(vgn) - i(vgp))
let in_im = imag(i(vgn) - i(vgp))
let tr_re = real(i(vdp) - i(vdn))
let tr_im = imag(i(vdp) - i(vdn))
let ld_re = real(i(vcp) - i(vcn))
let ld_im = imag(i(vcp) - i(vcn))
wrdata model_ac1.dat in_re in_im tr_re tr_im ld_re ld_im

* AC run 2: outputs driven, gates held
alter vd ac = 0
alter vo ac = 1
alter vl ac = 0
ac dec 20 1meg 4g
let rv_re = real(i(vgn) - i(vgp))
let rv_im = imag(i(vgn) - i(vgp))
let out_re = real(i(vdp) - i(vdn))
let out_im = imag(i(vdp) - i(vdn))
wrdata model_ac2.dat rv_re rv_im out_re out_im

* DC sweeps of the differential currents against the differential drive:
* the Gm cell against its gate voltage, the load cell against its output
dc vd -0.3 0.3 0.0025
let ig = i(vdp) - i(vdn)
wrdata model_dc_gm.dat ig
dc vl -0.6 0.6 0.005
let il = i(vcp) - i(vcn)
wrdata model_dc_load.dat il

* noise: differential output current of each cell, inputs and outputs held
noise v(ngn, ngp) vd dec 10 1meg 1g
setplot previous
wrdata model_noise_gm.dat onoise_spectrum
noise v(nln, nlp) vd dec 10 1meg 1g
setplot previous
wrdata model_noise_load.dat onoise_spectrum
.endc
.end
