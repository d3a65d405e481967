* Complementary clock generator: CK is buffered by two inverters into ckbuf, CKN is
* ckbuf inverted, and CKP is ckbuf through a pass gate whose gates are tied on. MN5
* loads CKP so that the two phases cross together.
.SUBCKT ckgen_1 CK CKP CKN VDD VSS
*.PININFO CK:I CKP:O CKN:O VDD:B VSS:B
MN1 ckb CK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 ckb CK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 ckbuf ckb VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 ckbuf ckb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN3 CKN ckbuf VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 CKN ckbuf VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN4 CKP VDD ckbuf VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 CKP VSS ckbuf VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 VSS CKP VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
