# int1: input-referred offset over 6 mV at 3 sigma

## 1. Failure

Bench offset reads the input-referred offset from the drift of x1 and x2 over two periods at 0 V, ten
mismatch samples at typical. The drawn int1 gave 8.41 mV (mean plus three sigma) in the CI run of
8acffdf, against 6 mV. The schematic gave 5.67 mV with the same seeds. Both runs have a sigma near
2.2 mV. The extracted netlist numbers its devices differently, so the two runs draw different samples,
and the layout's own share is small: 0.69 mV at typical without mismatch, against −0.19 mV on the
schematic (layout/README.md, section 4).

## 2. Cause

A gate shift of 1 mV was placed on one device at a time in a copy of the offset deck at typical,
without mismatch, and the offset read against the same deck with no shift (0.004 mV). The shift is a
threshold step of the same size and opposite sign. The kit's mismatch is 3.9 mV·µm for the lv NMOS and
2.2 mV·µm for the lv PMOS, divided by the root of the gate area.

| Device | Offset per mV | Gate area, µm² | Sigma of its threshold, mV | Share of the variance |
|---|---|---|---|---|
| ota1 input pair, each side | 2.60 | 60 | 0.28 | 23 % |
| ota1 first-stage loads, each of four | 1.31 | 30 | 0.71 | 73 % |
| ota2 input pair, each side | 0.90 | 60 | 0.28 | 3 % |
| ota2 loads, each stack of four | 0.24 | 4 × 12 | 0.56 (stack mean) | 1.5 % |
| ota1 second stage | −0.10 | 136 | 0.33 | under 0.1 % |
| ota1 output load (CMFB side) | −0.08 | 80 | 0.44 | under 0.1 % |
| rst and topi switches | under 0.02 | | | under 0.1 % |

These add to a sigma of 2.18 mV, so mean plus three sigma is near 6.5 mV on any ten samples. At ota1's
input the sigma is 0.82 mV (0.40 mV from the pair, 0.71 mV from the loads), against the 0.4 mV that the
plan budgets for ota1 (turnaround_monitor_adc architecture, section 4, ota1). The gain
of 2.6 from ota1's input is the ratio of the top-plate capacitance (Cin, Cu and about 80 fF of wiring,
1.38 pF) to Cin (0.5 pF). The tops swing between VCM in φ1 and the summing node in φ2, so each
transfer carries ota1's offset on the whole top-plate capacitance. The first-stage loads run at about
the same gm/I as the input pair, so each half adds about half the pair's share.

## 3. Attempts

The schematic attempts were run as `signoff sim signoff/adc.toml offset --corner typical --schematic`,
`... ota1_loop --corner fast --schematic` and `... settle --corner slow --schematic`.

| Attempt | Change | Offset, 3 sigma | ota1_pm at fast | settle at slow |
|---|---|---|---|---|
| 1 | drawn int1, quiet nets and pair halves on shared tracks (as built) | 8.41 mV, layout | 46.0° | 0.0069 % |
| 2 | loads 30u/4u, the same W/L at four times the area | 7.33 mV, schematic | 38.6° | 2.71 % |
| 3 | loads 30u/4u and the second stage 136u/4u, so both keep one L | 9.88 mV, schematic | 21.6° | 17.98 % |

In attempt 2 the loads and the second stage no longer share one L, so the second-stage current drifts
from its design over the corners, and at slow the output common mode sat 32 mV off VCM. Attempt 3 keeps
the ratio but puts about 1.5 pF more gate on d1, which brings the second pole under the crossover. Its
mean offset of 3.2 mV is the error of the unsettled transfers, not mismatch.

## 4. Status

The loads cannot grow without slowing d1, and ota1's phase margin is already open, so ota1 stays as
built. The input switches of the drawn int1 then took 156 fF boot caps (doc/failures/bootsw-layout-boost.md),
and the whole CI run of commit d20cdc9 (.ci/run in a clean clone) measured the row at −2.54 mV to 5.12 mV
(mean ± 3σ of the same 10 samples), inside ±6 mV, so the row is met and left signoff/pending. The
stretch row (±3 mV) is still missed. Meeting the row needs the offset of ota1
kept out of the top-plate charge, for example an offset-compensated transfer that samples the tops
against the summing node, or a chopped ota1. That is a change of the plan and was not tried.
