* res_array: R2/R1 of the extracted array against the drawn 39/4, at the core's currents
* Both resistors start at 0.65 V, about where Q8 and Q3 put them, and carry 1.5 uA as in the core.

Xdut a0 a1 b0 b1 0 res_array_l6p06_a4b39_5c51e51893_w0p5
Va0 a0 0 0.65
Vb0 b0 0 0.65
Ia 0 a1 1.5u
Ib 0 b1 1.5u

.control
op
let r1_kohm = (v(a1) - v(a0)) / 1.5u / 1000
let r2_kohm = (v(b1) - v(b0)) / 1.5u / 1000
let r_ratio_err_pct = 100 * (r2_kohm / r1_kohm / 9.75 - 1)
print r1_kohm r2_kohm r_ratio_err_pct
.endc
.end
