* ug_icg_1 with a NOR output stage, GCLK = NOR(_cn, _en), written for the hold bench tests

.SUBCKT ug_icg_1 GCLK CLK GATE VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
MN0 _cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 _cn CLK VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN1 _en _cn _en_n0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 _en_n0 GATE VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 _en CLK _en_p0 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP2 _en_p0 GATE VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN3 en _en VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 en _en VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN4 GCLK _cn VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN5 GCLK _en VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP4 GCLK _cn GCLK_p0 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP5 GCLK_p0 _en VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN6 _en CLK _en_fn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 _en_fn0 en VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 _en _cn _en_fp0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 _en_fp0 en VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
