.subckt pga_open VDD VSS INP INN OUTP OUTN FBP FBN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK
Xbias VDD VSS IREF G4 G3 G2 G1 G0 VTAIL VBP VBN VCP VCN gain_bias
Xclock VDD VSS CLK CHOP VBN PHI1 PHI1B PHI2 PHI2B RESET RUN chop_clock
Xchopin INP INN GATEP GATEN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=24u ng=4 l=0.45u  $ 260 ohm a path at ss_hot, 1.5 V
Xchopfb FBP FBN FBCP FBCN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=2u ng=1 l=0.45u  $ small, it carries gate current only
Xcore VDD VSS GATEP GATEN OUTP OUTN FBP FBN FBCP FBCN FP FN VOCM VTAIL VBP VBN VCP VCN PHI1 PHI1B PHI2 PHI2B pga_core
Xripple VDD VSS OUTP OUTN FP FN VBP VCN PHI1 PHI1B PHI2 PHI2B RESET RUN ripple_loop

* WIRE LOADS
XW1 PHI1 VSS cparasitic c=60f
XW2 PHI1B VSS cparasitic c=60f
XW3 PHI2 VSS cparasitic c=60f
XW4 PHI2B VSS cparasitic c=60f
XW5 GATEP VSS cparasitic c=10f
XW6 GATEN VSS cparasitic c=10f
XW7 FP VSS cparasitic c=15f
XW8 FN VSS cparasitic c=15f
XW9 RESET VSS cparasitic c=20f
XW10 RUN VSS cparasitic c=20f
.ends
