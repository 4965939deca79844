* pair_noise: input noise of one side of the main pair, 8 fingers of 10 by 4 um at 1.2 uA, 10 Hz to 4 kHz
* The side is diode-biased at DC through a large inductor and driven at AC through a large capacitor, so
* the .noise input source sees the gate. Run by make study-pair-noise, which puts the PDK path in place
* of PDK_ROOT; CI does not run it.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

X1 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X2 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X3 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X4 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X5 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X6 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X7 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X8 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
Vs s 0 2.0
Id d 0 1.2u
Lbias d g 1e9
Cin in g 1
Vin in 0 dc 0 ac 1

.control
op
noise v(d) Vin dec 20 10 4k
setplot noise1
let input_10hz_nv = inoise_spectrum[0] * 1e9
let input_4khz_nv = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
print input_10hz_nv input_4khz_nv
setplot noise2
let side_uvrms = inoise_total * 1e6
let pair_uvrms = side_uvrms * sqrt(2)
print side_uvrms pair_uvrms
.endc
.end
