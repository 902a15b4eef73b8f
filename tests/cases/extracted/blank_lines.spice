* wiring case: the balanced sides of balanced.spice with blank lines between the capacitors and Magic's note on one
.subckt cml_stage inp inn outp outn vtail vdd vss

C0 inp vss 10e-15

C1 inn vss 10.4e-15
C2 outp vdd 20e-15

C3 outn vdd 20e-15 **FLOATING
.ends

