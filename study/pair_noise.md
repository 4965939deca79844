# Flicker noise of the main input pair

The noise budget gives the main pair's 1/f noise at most 15 uVrms at VREF, which is 1.5 uVrms at the input
after K = 9.75. We sized the pair from a .noise run of one side at 1.2 uA: 8 fingers of pfet_g5v0d10v5,
10 by 4 um, diode-biased at DC through a large inductor, from 10 Hz to 4 kHz (the filter's pole).

The figures are from `make study-pair-noise` on the tt models at 27 C, run on 2026-12-21 with the sources of
the commit that added this report.

| Figure | Value |
|---|---|
| input noise at 10 Hz, one side | 123 nV/rtHz |
| input noise at 4 kHz, one side | 20 nV/rtHz |
| 10 Hz to 4 kHz, one side | 1.62 uVrms |
| of which thermal (20 nV/rtHz over 4 kHz) | 1.28 uVrms |
| of which 1/f, one side | 0.99 uVrms |
| 1/f of the pair (both sides) | 1.40 uVrms |
| 1/f of the pair at VREF, times K | 13.6 uVrms |

The pair therefore meets its 15 uVrms share with little to spare. The same area as 4 fingers of 20 by 4 um
gives the same figure, but those fingers break the latch-up rule LU.3 (doc/primitives.rst).
