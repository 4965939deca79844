* pnp_array: delta-VBE of the 1:8 array with 1.5 uA into each emitter
* thermcells.post dvbe_error turns dvbe_mv into dvbe_err_pct at the temperature of the run.
* pnp_hand_sigma_pct is Pelgrom's sigma of IS(Q8) / 8 IS(Q1), from the kit's IS mismatch of a W3p40L3p40 unit
* (0.13 of its 0.68 um device's coefficient) over one unit against eight. The kit's BF mismatch is left out.

Xdut e1 e8 0 pnp_array_w3p40l3p40_1to8_d1_w0p5
I1 0 e1 1.5u
I8 0 e8 1.5u
Bmm mm 0 V = {0.13 * sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is}

.control
op
let vbe1_mv = 1000 * v(e1)
let vbe8_mv = 1000 * v(e8)
let dvbe_mv = vbe1_mv - vbe8_mv
let pnp_hand_sigma_pct = 100 * v(mm) * sqrt(1 + 1 / 8)
print vbe1_mv vbe8_mv dvbe_mv pnp_hand_sigma_pct
.endc
.end
