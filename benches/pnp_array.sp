* pnp_array: delta-VBE of the 1:8 array with 1.5 uA into each emitter
* thermcells.post dvbe_error turns dvbe_mv into dvbe_err_pct at the temperature of the run.

Xdut e1 e8 0 pnp_array_w3p40l3p40_1to8_d1_w0p5
I1 0 e1 1.5u
I8 0 e8 1.5u

.control
op
let vbe1_mv = 1000 * v(e1)
let vbe8_mv = 1000 * v(e8)
let dvbe_mv = vbe1_mv - vbe8_mv
print vbe1_mv vbe8_mv dvbe_mv
.endc
.end
