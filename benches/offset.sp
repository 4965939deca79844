* offset: the main amplifier's residual offset after reset, the start-up sequence and ten normal periods
* vos_residual_uv is the voltage between the main pair's inputs, averaged over the gap that ends the tenth
* normal period. The supply ramps from 0 in 10 us and the transient starts with every node at 0 V, so the
* run begins from a physical state. The autozero sequencer runs inside ngspice from the Verilator library
* that make builds, and every measurement point is taken from its phase edges.
* The clock is a smooth wave: a pulse source puts a breakpoint on every edge, which doubled the run time,
* and the bridge still turns each crossing of vdd / 2 into a clock edge at the next time point.
.options method=trap
* gmin is 1e-15: an off switch of the gate filter would otherwise leak (vdd - g) times it.
.options gmin=1e-15

Xdut vdd 0 vref iptat vbe rst fast phi1 phi2 xfer fs1 fs2 0 ptat_ref
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Cload vref 0 2p
Rload vref 0 1G
Viptat iptat 0 1.0
Vhalf half 0 {vdd / 2}

* sequencer: a 100 kHz clock, power-on reset released 10 us after the ramp
Bclk clk 0 V = {vdd} * (0.5 - 0.5 * cos(2 * pi * 100k * time))
Vpor por_n 0 pwl(0 0 20u 0 20.01u {vdd})
abridge [clk por_n] [clk_d por_n_d] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2}
aseq [clk_d por_n_d] [rst_d fast_d phi1_d phi2_d xfer_d fs1_d fs2_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/az_sequencer.so"
aphase [rst_d fast_d phi1_d phi2_d xfer_d fs1_d fs2_d] [rst fast phi1 phi2 xfer fs1 fs2] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

.control
* XSPICE lowers the truncation tolerance trtol to 1 when a deck holds A devices; 7 is ngspice's own default
set xtrtol=7
* The sequence, as az_sequencer.v runs it from this clock: phi1 first rises at 42.5 us, two acquisition periods
* of 90 us, then periods of 220 us whose tenth xfer falls near 2413 us. The run stops 27 us later, because
* the bridge sees each clock edge at the next time point, which can add a microsecond.
tran 1u 2440u 0 5u uic
let gap = v(vbe) - v(xdut.r1_top)
meas tran t_fast when v(fast)=v(half) fall=1
let start = t_fast
set start = "$&start"
meas tran t_first when v(xfer)=v(half) fall=1 td=$start
meas tran t_tenth when v(xfer)=v(half) fall=10 td=$start
let from = t_tenth + 1u
let to = t_tenth + 9u
set from = "$&from"
set to = "$&to"
meas tran vos_v avg gap from=$from to=$to
meas tran iptat_end find i(viptat) at=$to
let iptat_ua = iptat_end * 1e6
let period_us = (t_tenth - t_first) / 9 * 1e6
print iptat_ua period_us
* a core in its zero-current state gives no figure, so the row fails
if iptat_ua < 0.3
  echo "offset: the core sits in its zero-current state at the end of the run"
else
  let vos_residual_uv = vos_v * 1e6
  print vos_residual_uv
end
.endc
.end
