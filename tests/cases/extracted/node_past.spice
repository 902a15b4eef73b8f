* wiring case: outp and inp carry 10.01 fF past their 3 fF and 2 fF to the tail, outn and inn 10.0 fF past theirs
.subckt cml_stage inp inn outp outn vtail vdd vss
C0 outp vss 4e-15
C1 outp vdd 1.01e-15
C2 outp tail 3e-15
C3 inp vss 5e-15
C4 inp tail 2e-15
C5 outn vss 4e-15
C6 outn vdd 1e-15
C7 outn tail 3e-15
C8 inn vss 5e-15
C9 inn tail 2e-15
.ends
