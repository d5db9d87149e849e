.subckt pga_open VDD VSS INP INN OUTP OUTN FBP FBN VOCM IREF G4 G3 G2 G1 G0
Xbias VDD VSS IREF G4 G3 G2 G1 G0 VTAIL VBP VBN VCP VCN gain_bias
Xcore VDD VSS INP INN OUTP OUTN FBP FBN VOCM VTAIL VBP VBN VCP VCN pga_core
.ends
