napdb unit cell design bench
.include cells/napdb_cell.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 20u
xmirror ibias vbn vdd 0 napdb_mirror

* load-mode cell, self-biased
xload opl onl opl onl 0 vbn vdd vdd 0 napdb_cell

* Gm-mode cell, gates and drains forced to V_cm after the first op
xgm gp gn dp dn vdd vbn vdd vdd 0 napdb_cell
vgp gp 0 0.9 ac 0.5
vgn gn 0 0.9 ac -0.5
vdp dp 0 0.9
vdn dn 0 0.9

* load-mode cell with its outputs forced, for output admittance
xcap ci ci cp cn 0 vbn vdd vdd 0 napdb_cell
vci ci 0 0.9
vcp cp 0 0.9 ac 0.5
vcn cn 0 0.9 ac -0.5

* Gm-mode cell with its outputs forced, for output conductance
xgds ri ri rp rn vdd vbn vdd vdd 0 napdb_cell
vri ri 0 0.9
vrp rp 0 0.9 ac 0.5
vrn rn 0 0.9 ac -0.5

.control
set num_threads=1
op
let vcm = v(opl)
echo vcm_v = $&vcm
alter vgp dc = vcm
alter vgn dc = vcm
alter vdp dc = vcm
alter vdn dc = vcm
alter vci dc = vcm
alter vcp dc = vcm
alter vcn dc = vcm
alter vri dc = vcm
alter vrp dc = vcm
alter vrn dc = vcm

* operating point
op
let vds = v(xgm.f)
let vdsat = @m.xgm.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let margin = 1000 * (vds - vdsat)
let gsw = @m.xload.xsaon.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xload.xsaop.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron = 1 / gsw
let itail = @m.xgm.xtail.msky130_fd_pr__nfet_01v8[id]
let itail_ua = 1e6 * itail
echo ron_ohm = $&ron
echo tail_margin_mv = $&margin
echo tail_ua = $&itail_ua

* small signal at 10 MHz
ac lin 1 10meg 10meg
let gm = 1e6 * abs(i(vdn) - i(vdp))
let ycell = (i(vcn) - i(vcp))
let cout = 1e15 * imag(ycell) / (2 * pi * 10e6)
let gds = 1e6 * real(i(vrn) - i(vrp))
let cgm = 1e15 * imag(i(vrn) - i(vrp)) / (2 * pi * 10e6)

echo gm_us = $&gm
echo gds_us = $&gds
echo cout_ff = $&cout
echo cout_gm_ff = $&cgm
.endc
.end
