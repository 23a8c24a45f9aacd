napdb unit cell design bench
.include cells/napdb_cell.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.param ibias=20u
iref vref ibias {ibias}
xmirror ibias vbn vdd 0 napdb_mirror

* load-mode cell, self-biased
xload opl onl opl onl 0 vbn vdd vdd 0 napdb_cell

* Gm-mode cell, gates and drains forced to V_cm after the first op
xgm gp gn dp dn vdd vbn vdd vdd 0 napdb_cell
vgp gp 0 0.9 ac 0.5
vgn gn 0 0.9 ac -0.5
vdp dp 0 0.9
vdn dn 0 0.9

* second Gm-mode cell on the same gates, for cell-to-cell mismatch
xgm2 gp gn dp2 dn2 vdd vbn vdd vdd 0 napdb_cell
vdp2 dp2 0 0.9
vdn2 dn2 0 0.9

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
alter vdp2 dc = vcm
alter vdn2 dc = vcm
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
let itail2_ua = 1e6 * @m.xgm2.xtail.msky130_fd_pr__nfet_01v8[id]
let tail_delta = itail_ua - itail2_ua
let footer = 1000 * (v(xgm.s) - v(xgm.f))
echo ron_ohm = $&ron
echo tail_margin_mv = $&margin
echo tail_ua = $&itail_ua
echo footer_mv = $&footer

* The mirror and V_cm are common to both Gm cells, so the sigma of a
* difference over root 2 is the cell-to-cell part alone.
echo tail_delta_ua = $&tail_delta

* small signal at 10 MHz
ac lin 1 10meg 10meg
let gm = 1e6 * abs(i(vdn) - i(vdp))
let gm2 = 1e6 * abs(i(vdn2) - i(vdp2))
let gm_delta = gm - gm2
let ycell = (i(vcn) - i(vcp))
let cout = 1e15 * imag(ycell) / (2 * pi * 10e6)
let gds = 1e6 * real(i(vrn) - i(vrp))
let cgm = 1e15 * imag(i(vrn) - i(vrp)) / (2 * pi * 10e6)

echo gm_us = $&gm
echo gm_delta_us = $&gm_delta
echo gds_us = $&gds
echo cout_ff = $&cout
echo cout_gm_ff = $&cgm
.endc
.end
