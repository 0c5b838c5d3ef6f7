Keeper ratio of ug_c2_1 at $corner, PMOS keeper depth $pmos_depth, NMOS keeper depth $nmos_depth
* Filled in by unison.keeper. The state node _q is held at half the supply in
* each write direction, and each network reaches it through its own ammeter.

$models
.temp $temperature
.param vdd=$vdd

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* write 0: A = B = 1 pull _q down against the PMOS keeper, on because Q = 0
Vq_w0 q_w0 vss {vdd/2}
Vmain_w0 q_w0 main_w0 0
XMN_A main_w0 vdd n_w0 vss sg13_lv_nmos w=${nmos_width}u l=${length}u
XMN_B n_w0 vdd vss vss sg13_lv_nmos w=${nmos_width}u l=${length}u
$pmos_keeper
Vkeep_w0 keep_w0 q_w0 0

* write 1: A = B = 0 pull _q up against the NMOS keeper, on because Q = 1
Vq_w1 q_w1 vss {vdd/2}
XMP_B vdd vss p_w1 vdd sg13_lv_pmos w=${pmos_width}u l=${length}u
XMP_A p_w1 vss main_w1 vdd sg13_lv_pmos w=${pmos_width}u l=${length}u
Vmain_w1 main_w1 q_w1 0
Vkeep_w1 q_w1 keep_w1 0
$nmos_keeper

.control
op
print i(vmain_w0) i(vkeep_w0) i(vmain_w1) i(vkeep_w1)
.endc

.end
