* tempco and supply: the block in reset over -40 to 125 C in 5 C steps, filter in, outputs loaded
* vref_tc_ppm is VREF's box tempco against 27 C, idd_ua the largest supply current, and startup_na the
* largest current of the start-up's sink, all that the start-up draws once the core runs.
* Every point is an operating point of its own, tried three ways until it is physical: gmin stepping,
* source stepping, then a transient from a 10 us supply ramp. Under the hsa behaviour each temperature is solved
* afresh, and the body model of res_xhigh_po turns negative at hundreds of volts, so a solver can stop with a
* node far outside the supply (R1's far end at -5e8 V and the compensation node at -2e6 V were seen). A
* solution counts only when every node listed lies within 0.75 V of the rails, the amplifier holds its
* inputs within 1 mV of each other and the filter resistor drops under 10 mV (its load takes 1.2 nA).
* A physical zero-current state counts, and fails the bench below.
* rshunt puts 1e14 ohm from every node to ground, 12 fA at VREF, so that no node that sees only resistor
* bodies leaves the solver a singular row; without it a gmin step overflowed the body model (1:7 array, 60 C).
.options rshunt=1e14

Xdut vdd 0 vref iptat vbe vdd 0 ptat_ref
Vdd vdd 0 {vdd}
Cload vref 0 2p
Rload vref 0 1G
Viptat iptat 0 1.0

.control
* Results pass between plots through variables, which keep six digits, so VREF is carried in uV from 1.2 V.
set retries = 0
set unsolved = 0
set vmax = -1e6
set vmin = 1e6
set imax = 0
set smax = 0
set imin = 1
foreach t 27 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  set solved = 0
  foreach way 1 2 3
    if $solved = 0
      reset
      set temp = $t
      if $way = 1
        optran 1 1 0 100n 10u 0
      end
      if $way = 2
        optran 1 0 1 100n 10u 0
      end
      if $way = 3
        optran 0 0 0 1u 3m 10u
      end
      op
      let top = v(vdd) + 0.75
      set solved = 1
      foreach node vbe vref xdut.r1_top xdut.e8 xdut.e3 xdut.vraw xdut.g xdut.cas xdut.pbias xdut.start xdut.da xdut.db xdut.comp xdut.tail xdut.null_sa xdut.null_sb xdut.null_tail xdut.xresistors.a_1 xdut.xresistors.a_2 xdut.xresistors.a_3 xdut.xresistors.b_1 xdut.xresistors.b_2 xdut.xresistors.b_3 xdut.xresistors.b_4 xdut.xresistors.b_5 xdut.xresistors.b_6 xdut.xresistors.b_7 xdut.xresistors.b_8 xdut.xresistors.b_9
        if v($node) > top | v($node) < -0.75
          set solved = 0
        end
      end
      foreach node xdut.xresistors.b_10 xdut.xresistors.b_11 xdut.xresistors.b_12 xdut.xresistors.b_13 xdut.xresistors.b_14 xdut.xresistors.b_15 xdut.xresistors.b_16 xdut.xresistors.b_17 xdut.xresistors.b_18 xdut.xresistors.b_19 xdut.xresistors.b_20 xdut.xresistors.b_21 xdut.xresistors.b_22 xdut.xresistors.b_23 xdut.xresistors.b_24 xdut.xresistors.b_25 xdut.xresistors.b_26 xdut.xresistors.b_27 xdut.xresistors.b_28 xdut.xresistors.b_29 xdut.xresistors.b_30 xdut.xresistors.b_31 xdut.xresistors.b_32 xdut.xresistors.b_33 xdut.xresistors.b_34 xdut.xresistors.b_35 xdut.xresistors.b_36 xdut.xresistors.b_37 xdut.xresistors.b_38
        if v($node) > top | v($node) < -0.75
          set solved = 0
        end
      end
      if abs(v(vbe) - v(xdut.r1_top)) > 1m | abs(v(xdut.vraw) - v(vref)) > 10m
        set solved = 0
      end
      if $solved = 0
        let more = $retries + 1
        set retries = $&more
      end
    end
  end
  if $solved = 0
    let more = $unsolved + 1
    set unsolved = $&more
  end
  let vr = (v(vref) - 1.2) * 1e6
  let ip = i(viptat)
  let idd = -i(vdd)
  let sink = @m.xdut.xmsk.msky130_fd_pr__nfet_g5v0d10v5[id]
  if idd > $imax
    set imax = $&idd
  end
  if sink > $smax
    set smax = $&sink
  end
  if $t = 27
    let vref_27 = v(vref)
    set v27 = $&vref_27
    let iptat_ua = ip * 1e6
    let idd_27_ua = idd * 1e6
    print iptat_ua idd_27_ua
  else
    if vr > $vmax
      set vmax = $&vr
    end
    if vr < $vmin
      set vmin = $&vr
    end
  end
  if ip < $imin
    set imin = $&ip
  end
end
let dc_retries = $retries
let dc_unsolved = $unsolved
print dc_retries dc_unsolved
let iptat_min_ua = $imin * 1e6
print iptat_min_ua
* a point in the zero-current state, or one never solved, gives no figure, so the rows fail
if iptat_min_ua < 0.3 | dc_unsolved > 0
  echo "dc_temperature: the core sits in its zero-current state or a point was not solved"
else
  let vref_tc_ppm = ($vmax - $vmin) / ($v27 * 165)
  let idd_ua = $imax * 1e6
  let startup_na = $smax * 1e9
  print vref_tc_ppm idd_ua startup_na
end
.endc
.end
