* wiring fit case: every coupling of the two sides apart, so that each quantity of the split is a sum that the test works out
.subckt cml_stage inp inn outp outn vtail vdd vss
C0 outp vss 3e-15
C1 outp__label1 topp 0.5e-15
C2 outp tail 8e-15
C3 outp outn 0.07e-15
C4 inp outn 1.1e-15
C5 inn outp 1.2e-15
C6 inp outp 0.01e-15
C7 inn outn 0.02e-15
C8 inp tail 2.5e-15
C9 inn tail 2.6e-15
C10 inp inn 0.017e-15
C11 inp vss 2.9e-15
C12 inn vss 3.0e-15
C13 outn vss 3.1e-15
C14 outn topn 0.4e-15
C15 outn.t3 tail__a_2 8.2e-15
C16 inp vtail 0.02e-15
.ends
