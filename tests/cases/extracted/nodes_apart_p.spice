* wiring case: the outp node carries 6.13 fF and the outn node 6.0 fF, just past 2 % apart
.subckt cml_stage inp inn outp outn vtail vdd vss
C0 outp vss 3.13e-15
C1 inp vss 3e-15
C2 outp tail 8e-15
C3 outn vss 3e-15
C4 inn vss 3e-15
C5 outn tail 8e-15
.ends
