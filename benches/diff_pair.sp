* diff_pair: input offset of the main pair at 1.2 uA per side, its inputs near VBE and its drains at 0.6 V
* ga is swept about gb to find where both drains carry the same current; pair_vos_uv is then ga - gb.
* pair_hand_sigma_uv is Pelgrom's estimate, from the kit's threshold mismatch coefficient, for 8 fingers
* of 10 by 4 um per side.

Xdut ga gb da db s vdd diff_pair_p_w10_l4_f8_d1_w0p5
Vdd vdd 0 {vdd}
Itail vdd s 2.4u
Vgb gb 0 0.65
Vga ga 0 0.65
Vda da 0 0.6
Vdb db 0 0.6
Bavt avt 0 V = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}

.control
dc Vga 0.63 0.67 20u
let idiff = i(vda) - i(vdb)
meas dc ga_set find v(ga) when idiff=0
let pair_vos_uv = (ga_set - 0.65) * 1e6
let pair_hand_sigma_uv = 1e6 * sqrt(2) * v(avt)[0] / sqrt(10 * 4 * 8)
print pair_vos_uv pair_hand_sigma_uv
.endc
.end
