* wiring case: scaled.spice with a scale that the own extraction never writes
.subckt cml_stage inp inn outp outn vtail vdd vss
.func cap_style(worst, best) {cap_cpara >= 1 ? 1 + (cap_cpara - 1) / 0.1 * (worst - 1) : 1 + (1 - cap_cpara) / 0.1 * (best - 1)}
Cw0 inp vss 10e-15 scale={cap_style(1.1,0.9)}
Cw1 inn vss 10e-15 scale={cap_style(1.05)}
Cw2 outp vdd 20e-15 scale={cap_style(1.2,0.95)}
Cw3 outn vdd 20e-15
.ends
