.subckt pga_core VDD VSS INP INN OUTP OUTN FBP FBN VOCM VTAIL VBP VBN VCP VCN
Xin VDD VSS INP INN VTAIL FP FN REP gm_in
Xfb VDD VSS FBP FBN VOCM VBP VBN FP FN gm_fb
Xrt VDD VSS FP FN OUTP OUTN REP VCMC VBP VBN VCP VCN rt_stage
Xcm VDD VSS FBP FBN VOCM VBP VBN VCMC cmfb
.ends
