# Resistor temperature coefficient of ptat_ref

The model card of the kit's res_xhigh_po body gives a temperature coefficient of tc1 = -1.47e-3 - 5e-7 times
the sheet resistance (about -2470 ppm/C at the nominal 2000 ohm/sq), tc2 = 2.7e-6 and tnom = 25 C. In ngspice
the body is a behavioural resistor whose value is an expression, and the card is dropped, so every signoff
bench sees temperature-flat resistors. Silicon will not. This study reruns the block's temperature deck with
the coefficient put back, next to the same deck as signoff runs it, at the three corners of the locked
specification.

## How the coefficient is applied

`python -m thermcells.resistor_tc` reads tc1, tc2 and tnom from the card inside sky130_fd_pr__res_xhigh_po and
writes a copy of the kit's resistor models into build/study/resistor_tc/. In the copy, the body's resistance
expression is multiplied by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with T taken from ngspice's `temper` (the
kit's own res_iso_pw body uses `temper` the same way). tc1 stays the card's expression and follows each
corner's sheet resistance. Every width of res_xhigh_po calls the one base subcircuit, which means that R1, R2,
the filter resistor, the bias resistor, the degeneration and the zero resistor all get the coefficient. The
heads are not touched.

ngspice ignores a second definition of a subcircuit, and the copy can't simply be included after the kit's
library. The study therefore writes its own model header for each corner from the kit's combined library files,
as the kit's library sections do (parameters, models, corners and rescap files), with the copy in place of the
kit's resistor file. The simulated view uses the same header with the kit's own file. The deck is the block's
temperature deck from `thermcells.decks` with the corner's supply and temperature, plus a reading of VREF and
V(R1) at -40 and 125 C. Every ngspice run has one thread and a folder of its own.

| Corner | Process | vdd | Resistors and capacitors |
|---|---|---|---|
| tt | tt | 3.3 V | typical |
| ss_cold_low | ss | 3.0 V | high |
| ff_hot_high | ff | 3.6 V | low |

## Check of the modified model

One unit (res_xhigh_po_1p41, l = 6.06) is fed 1 uA at -40, 27 and 125 C, once with the kit's model and once
with the copy. The card's formula is taken from the copy's 27 C value, with tc1 as ngspice evaluates it at
that corner. The copy must follow the formula within 0.5 %, and the kit's model must stay within 0.5 % of its
own 27 C value.

| Corner | tc1 | T (C) | kit model (ohm) | copy (ohm) | card formula (ohm) | copy against formula | kit against its 27 C |
|---|---|---|---|---|---|---|---|
| tt | -0.00247 | -40 | 8996.3 | 10520.5 | 10548.2 | -0.26 % | -0.04 % |
| tt | -0.00247 | 27 | 8999.9 | 8956.2 | 8956.2 | +0.00 % | +0.00 % |
| tt | -0.00247 | 125 | 8976.4 | 7026.4 | 7020.4 | +0.09 % | -0.26 % |
| ss_cold_low | -0.00262 | -40 | 10342.5 | 12194.7 | 12227.4 | -0.27 % | -0.04 % |
| ss_cold_low | -0.00262 | 27 | 10346.4 | 10293.1 | 10293.1 | +0.00 % | +0.00 % |
| ss_cold_low | -0.00262 | 125 | 10320.1 | 7924.6 | 7915.6 | +0.11 % | -0.25 % |
| ff_hot_high | -0.00232 | -40 | 7650.2 | 8872.3 | 8895.4 | -0.26 % | -0.04 % |
| ff_hot_high | -0.00232 | 27 | 7653.3 | 7618.4 | 7618.4 | +0.00 % | +0.00 % |
| ff_hot_high | -0.00232 | 125 | 7632.8 | 6088.3 | 6084.8 | +0.06 % | -0.27 % |

What is left between the copy and the formula is the two heads, about 1.5 % of a unit. Their value is a
constant, so ngspice keeps their own card coefficient (tc1 = -4.3e-4, tc2 = -1.3e-5), and the same heads make
the kit model's -0.26 % at 125 C. Note that tnom is 25 C, so at 27 C the copy reads 0.5 % below the kit's model
and I0 is that much higher in the card view.

## Results

| Corner | View | vref_tc_ppm | idd_ua | iptat_min_ua | dc_retries | dc_unsolved | VREF, 125 C less -40 C | K that levels the ends |
|---|---|---|---|---|---|---|---|---|
| tt | simulated | 34.2 | 15.56 | 0.783 | 0 | 0 | -5.03 mV | 9.92 |
| tt | card | 39.2 | 19.79 | 0.669 | 0 | 0 | 7.88 mV | 9.49 |
| ss_cold_low | simulated | 35.4 | 12.52 | 0.681 | 0 | 0 | -5.40 mV | 9.93 |
| ss_cold_low | card | 41.8 | 16.23 | 0.577 | 0 | 0 | 8.42 mV | 9.47 |
| ff_hot_high | simulated | 33.1 | 19.67 | 0.920 | 0 | 0 | -4.68 mV | 9.91 |
| ff_hot_high | card | 36.7 | 24.55 | 0.793 | 0 | 0 | 7.37 mV | 9.51 |

The simulated view gives the same tempco and supply figures as signoff on the schematic (ptat_ref design notes,
section "Budgets and simulated figures"), which indicates that the study's headers build the same models as
signoff's.
With the card's coefficient the tempco rises by 4 to 6 ppm/C, to 41.8 ppm/C at ss_cold_low, which is above the
nominal 38 ppm/C of the tempco budget. The tempco Monte Carlo, which runs in the simulated view, gives
57.1 ppm/C as mean + 3 sigma at ss_cold_low, so the same shift would put silicon near 63 ppm/C against 60:
the card view's nominal figure is the one to bring down. The gate filter left the tempco of both views as it
was (the tie is closed in the deck, and R_f stays at 1.03 Mohm). The supply current rises by 25 to 30 %, to
24.55 uA at ff_hot_high with the autozero loop in the block, 0.45 uA under the specification's 25 uA, which
signoff's flat resistors do not show. Every point was solved in both views at the first way to an operating
point.

"K that levels the ends" is the ratio R2/R1 at which VREF would read the same at -40 and 125 C if K alone
moved, that is 39/4 less the end difference over V(R1)'s rise (about 30 mV over the sweep).

## Choice of K

The sizing code (`python -m thermcells.sizing`, whose figures head the committed parameter set) closes the loop
with an ideal amplifier and mirror. It puts the best K at 9.915 as simulated (18.9 ppm/C) and at 9.520 with the
card's coefficient (11.2 ppm/C), and at K = 39/4 = 9.75 it gives 33.9 and 35.0 ppm/C. The block agrees with
it. Its ends level at K = 9.91 to 9.93 as simulated and 9.47 to 9.51 with the coefficient at every corner,
which means that the amplifier, mirror and filter add no tilt of note. At 9.75 it reads 33.1 to 35.4 and 36.7
to 41.8 ppm/C. With R1 equal to 4 units K moves in steps of 0.25, and one step moves VREF's end difference by about
7.5 mV, or 37 ppm/C. At K = 9.5 the simulated view's ends would be about 12.1 to 12.8 mV apart, 60 to 65 ppm/C
before the bow is added, and signoff's tempco row would fail. At K = 10 the card view's ends would be about
14.8 to 15.8 mV apart, 75 to 79 ppm/C, and that is what silicon would show. 9.75 is the step nearest the mean of the two
optima, and the only one that keeps both views under 60 ppm/C. Its cost is that neither view sits at its
own optimum, and silicon (the card view) is the one further off.

## Rerun

The figures above are from `make study-resistor-tc` at commit 8d0e025 (clean), on the block with the wide
resistor array, the stacked mirror, the autozero loop, the gate filter and R_f of 1.03 Mohm. The run took 75 s
on six parallel ngspice runs while CI ran beside it. A run
of the same study at commit 17c33bd, with R_f at 10 Mohm, read 60.3, 67.6 and 53.5 ppm/C in the card view, because the rated
1 Gohm load's 12 mV drop across R_f then moves with the coefficient, and that is why R_f stayed at 1.03 Mohm. The target prints both tables and a line that names the commit and every file that
differs from it, and writes them into build/study/resistor_tc/tables.md. The tables here are pasted from that
output. After the resistor array or the mirror changes, a rerun and a paste refresh them, and the sentences
that quote figures must be checked against the new tables. The target fails when a block run leaves
a point unsolved or the unit check misses its 0.5 %.
