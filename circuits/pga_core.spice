.subckt pga_core VDD VSS INP INN OUTP OUTN FBP FBN FBCP FBCN FP FN VOCM VTAIL VBP VBN VCP VCN PHI1 PHI1B PHI2 PHI2B
Xin VDD VSS INP INN VTAIL FP FN REP gm_in
Xfb VDD VSS FBCP FBCN VOCM VBP VBN FP FN gm_fb
Xrt VDD VSS FP FN OUTP OUTN REP VCMC VBP VBN VCP VCN PHI1 PHI1B PHI2 PHI2B rt_stage
Xcm VDD VSS FBP FBN VOCM VBP VBN VCMC cmfb
.ends
