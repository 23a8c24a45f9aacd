* napdb top
.subckt napdb inp inn outp outn g0 g1 g2 g3 en ibias vdd vss
xarray inp inn outp outn g0 g1 g2 g3 vbn en_x vdd vss napdb_array
xmirror ibias vbn vdd vss napdb_mirror
xpd en en_x inp inn outp outn vbn vdd vss napdb_pd
.ends napdb
