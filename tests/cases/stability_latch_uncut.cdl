* The latch with its NMOS feedback gated by GATE instead of _gn, so that the feedback
* stays on during a write of 1 and fights it at full strength

.SUBCKT stability_latch_uncut Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 _gn GATE VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 _gn GATE VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN1 _q GATE _q_n0 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 _q_n0 D VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 _q _gn _q_p0 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP2 _q_p0 D VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN3 Q _q VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP3 Q _q VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN4 _q GATE _q_fn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 _q_fn0 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 _q GATE _q_fp0 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 _q_fp0 Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
