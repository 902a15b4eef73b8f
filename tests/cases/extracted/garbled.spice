* wiring case: a capacitor value that is not a number
.subckt cml_stage inp inn outp outn vtail vdd vss
C0 inp__label3xn0 vss 6e-15
C1 inp__label3xt2 tail__a_1 4e-15
C2 inn vss 10.4e-15
C3 outp__label6xn0 vdd 19.51e-15
C4 outn__label5xn1 vdd 19.5fF?
C5 outp__label6xn0 outn__label5xn1 0.3e-15
C6 outp__label6xt1 outn 0.19e-15
C7 outp__label6xt1 outp__label6xn0 5e-15
.ends
