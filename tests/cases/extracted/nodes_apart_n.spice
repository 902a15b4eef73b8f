* wiring case: the outn node carries 6.13 fF and the outp node 6.0 fF, just past 2 % apart
.subckt cml_stage inp inn outp outn vtail vdd vss
C0 outn vss 3.13e-15
C1 inn vss 3e-15
C2 outn tail 8e-15
C3 outp vss 3e-15
C4 inp vss 3e-15
C5 outp tail 8e-15
.ends
