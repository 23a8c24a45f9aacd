* napdb estimated wiring
* Lumped wire capacitance of the array buses, from a 4 by 8 cell grid of about
* 25 um pitch. Only the schematic view instantiates it.
.subckt napdb_array_wires inp inn outp outn vbn en_x vss
cinp inp vss 60f
cinn inn vss 60f
coutp outp vss 120f
coutn outn vss 120f
cvbn vbn vss 80f
cenx en_x vss 80f
.ends napdb_array_wires
