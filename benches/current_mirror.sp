* current_mirror: ratio error of the core's 3:3:3:2 mirror with its outputs held where the core holds them
* The gate is swept to find where out1 carries 1.5 uA, and the cascode gate follows 1.0 V below it.
* out1 and out2 sit at VBE of Q1 (about -1.95 mV/C from 0.69 V at 27 C), out3 at VREF and out4 at the
* IPTAT bench's 1.0 V. The VREF branch has the least headroom, so its main and cascode source-drain
* voltages are printed for the saturation check.
* mirror_hand_sigma_pct is Pelgrom's estimate for out3 against out1, from the kit's threshold mismatch
* coefficient, the gm/Id found here and a branch's whole gate area (3 units of three 3 by 20 um devices in
* series). The filtered gates gf and casf, which outputs 3 and 4 take in the block, are tied to g and cas,
* where the gate filter holds them.

Xdut g g cas cas out1 out2 out3 out4 vdd current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5
Vdd vdd 0 {vdd}
Vg g 0 {vdd - 1.3}
Bcas cas 0 V = v(g) - 1.0
Bavt avt 0 V = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}

Bvbe vbe 0 V = 0.69 - 1.95m * (temper - 27)
Vsense1 out1 vbe 0
Vsense2 out2 vbe 0
Vsense3 out3 0 1.2
Vsense4 out4 0 1.0

.control
op
let low = v(vdd) - 2.4
let high = v(vdd) - 0.6
* a coarse sweep and then a fine one about the crossing, because the extracted rc netlist is slow to sweep
dc Vg $&low $&high 20m
meas dc vg_coarse find v(g) when i(vsense1)=1.5u
let low = vg_coarse - 20m
let high = vg_coarse + 20m
dc Vg $&low $&high 0.5m
meas dc vg_set find v(g) when i(vsense1)=1.5u
let vg_step = vg_set - 1m
set gate = $&vg_set
set gate_step = $&vg_step
alter Vg dc = $gate_step
op
let i1_low = i(vsense1)
set current_step = $&i1_low
alter Vg dc = $gate
op
let i1_ua = i(vsense1) * 1e6
let gm_id = ($current_step - i(vsense1)) / i(vsense1) / 1m
let mirror_hand_sigma_pct = 100 * gm_id * sqrt(2) * v(avt) / sqrt(3 * 3 * 3 * 20)
let mirror_err_q8_pct = 100 * (i(vsense2) / i(vsense1) - 1)
let mirror_err_vref_pct = 100 * (i(vsense3) / i(vsense1) - 1)
let mirror_err_iptat_pct = 100 * (i(vsense4) / (i(vsense1) * 2 / 3) - 1)
let vsg_main_v = v(vdd) - v(g)
let vsg_cascode_v = v(xdut.mid3) - v(cas)
let vsd_main_v = v(vdd) - v(xdut.mid3)
let vsd_cascode_v = v(xdut.mid3) - v(out3)
print i1_ua gm_id mirror_hand_sigma_pct mirror_err_q8_pct mirror_err_vref_pct mirror_err_iptat_pct
print vsg_main_v vsg_cascode_v vsd_main_v vsd_cascode_v
.endc
.end
