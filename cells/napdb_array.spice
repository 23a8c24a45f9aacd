* napdb gain array
.subckt napdb_array inp inn outp outn g0 g1 g2 g3 vbn en_x vdd vss

* bit 0
xb0_0 inp inn outp outn g0 vbn en_x vdd vss napdb_cell

* bit 1
xb1_0 inp inn outp outn g1 vbn en_x vdd vss napdb_cell
xb1_1 inp inn outp outn g1 vbn en_x vdd vss napdb_cell

* bit 2
xb2_0 inp inn outp outn g2 vbn en_x vdd vss napdb_cell
xb2_1 inp inn outp outn g2 vbn en_x vdd vss napdb_cell
xb2_2 inp inn outp outn g2 vbn en_x vdd vss napdb_cell
xb2_3 inp inn outp outn g2 vbn en_x vdd vss napdb_cell

* bit 3
xb3_0 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_1 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_2 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_3 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_4 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_5 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_6 inp inn outp outn g3 vbn en_x vdd vss napdb_cell
xb3_7 inp inn outp outn g3 vbn en_x vdd vss napdb_cell

* input null cells
* N_in and N_load centre the law with k_gds and Rf included (doc/design_notes.rst).
xnin_0 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_1 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_2 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_3 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_4 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_5 inp inn outp outn vdd vbn en_x vdd vss napdb_cell
xnin_6 inp inn outp outn vdd vbn en_x vdd vss napdb_cell

* load null cells
xnload_0 inp inn outp outn vss vbn en_x vdd vss napdb_cell
xnload_1 inp inn outp outn vss vbn en_x vdd vss napdb_cell
xnload_2 inp inn outp outn vss vbn en_x vdd vss napdb_cell
xnload_3 inp inn outp outn vss vbn en_x vdd vss napdb_cell
xnload_4 inp inn outp outn vss vbn en_x vdd vss napdb_cell

.ends napdb_array
