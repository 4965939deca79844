* res_array: R2/R1 of the extracted array against the drawn 39/4, at the core's currents
* Both resistors start at 0.65 V, about where Q8 and Q3 put them, and carry 1.5 uA as in the core.
* R1 is 8 pairs of 5.73 by 25.44 um units in parallel, in series (16 units), and R2 is 39 units in series.
* res_hand_sigma_pct is Pelgrom's estimate of the ratio's sigma from the kit's body mismatch coefficient,
* A / sqrt(w l) for one unit, times sqrt(1/16 + 1/39).

Xdut a0 a1 b0 b1 0 res_array_w5p73_l25p44_a8x2b39_7fb6543013_w0p5
Va0 a0 0 0.65
Vb0 b0 0 0.65
Ia 0 a1 1.5u
Ib 0 b1 1.5u
Bar ar 0 V = {sw_mm_sky130_fd_pr__res_xhigh_po}

.control
op
let r1_kohm = (v(a1) - v(a0)) / 1.5u / 1000
let r2_kohm = (v(b1) - v(b0)) / 1.5u / 1000
let r_ratio_err_pct = 100 * (r2_kohm / r1_kohm / 9.75 - 1)
let res_hand_sigma_pct = 100 * v(ar) / sqrt(5.73 * 25.44) * sqrt(1 / 16 + 1 / 39)
print r1_kohm r2_kohm r_ratio_err_pct res_hand_sigma_pct
.endc
.end
