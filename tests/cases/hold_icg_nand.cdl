* ug_icg_1 with a NAND output stage, GCLK = CLK & en through NAND and inverter, written for the hold bench tests

.SUBCKT ug_icg_1 GCLK CLK GATE VDD VSS
MN0 _cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 _cn CLK VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN1 _en _cn _en_n0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 _en_n0 GATE VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 _en CLK _en_p0 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP2 _en_p0 GATE VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN3 en _en VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 en _en VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN4 _g CLK _g_n0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN5 _g_n0 en VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP4 _g CLK VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP5 _g en VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN6 GCLK _g VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP6 GCLK _g VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN7 _en CLK _en_fn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8 _en_fn0 en VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 _en _cn _en_fp0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP8 _en_fp0 en VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
