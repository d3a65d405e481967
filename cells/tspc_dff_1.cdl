.SUBCKT tspc_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 s1 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 n1 CLK s1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 n1 D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 n2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 n2 n1 s2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 s2 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 n3 n2 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN4 n3 CLK s3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 s3 n2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 Q n3 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN6 Q n3 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
