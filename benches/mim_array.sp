* mim_array: capacitance of each half of the main hold pair, top plate to vss, by .ac at 100 kHz
* One copy drives A and the other B, with every other port on ground, so each C includes the wiring to the rest.

Xa ta 0 0 0 0 mim_array_17p49_2x8_601ec4eac9_w0p5
Xb 0 0 tb 0 0 mim_array_17p49_2x8_601ec4eac9_w0p5
Va ta 0 dc 0 ac 1
Vb tb 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let c_a_pf = -imag(i(va)) / (2 * pi * 100k) * 1e12
let c_b_pf = -imag(i(vb)) / (2 * pi * 100k) * 1e12
let c_ratio_err_pct = 100 * (c_a_pf / c_b_pf - 1)
print c_a_pf c_b_pf c_ratio_err_pct
.endc
.end
