* Razavi divide-by-2: master latch M1 to M6 with pull-ups on CK, slave latch M7 to M12
* with pull-ups on CKB. A latch stores while its pull-ups are on and can only pull an
* output low while they are off.
.SUBCKT rzv_div2_1 CK CKB Q QB VDD VSS
*.PININFO CK:I CKB:I Q:O QB:O VDD:B VSS:B
M1 x1 QB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
M2 y1 Q VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
M3 x1 y1 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
M4 y1 x1 VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
M5 x1 CK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M6 y1 CK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M7 Q x1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
M8 QB y1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
M9 Q QB VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
M10 QB Q VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
M11 Q CKB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M12 QB CKB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
