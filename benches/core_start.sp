* core_start: supply ramped from 0 in {ramp} with rst and fast high, VREF at the end against its DC value
* The DC value is the block's operating point at full supply in the same mode. The transient runs 300 us
* past the ramp, and uic starts it from every node at 0 V.
.options gminsteps=0
* Gear integration, because the trapezoidal rule rang on the IPTAT output at every step (0.39 to 0.97 uA
* at ss_cold_low, with the mirror gate steady to 10 uV).
.options method=gear
.csparam ramp = {ramp}

Xdut vdd 0 vref iptat vbe vdd vdd 0 0 0 ptat_ref
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Cload vref 0 2p
Rload vref 0 1G
Viptat iptat 0 1.0

.control
op
let vref_dc = v(vref)
set vref_dc = $&vref_dc
let stop = ramp + 300u
let step = stop / 2000
set stop = $&stop
set step = $&step
tran $step $stop 0 1u uic
meas tran vref_end find v(vref) at=$stop
meas tran iptat_end find i(viptat) at=$stop
let iptat_ua = iptat_end * 1e6
print iptat_ua
if iptat_ua < 0.3
  echo "core_start: the core sits in its zero-current state at the end of the transient"
else
  let core_start_err_pct = 100 * (vref_end / $vref_dc - 1)
  print core_start_err_pct
end
.endc
.end
