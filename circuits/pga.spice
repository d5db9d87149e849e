.include pga_open.spice

.subckt pga VDD VSS INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK
Xcore VDD VSS INP INN OUTP OUTN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga_open
.ends
