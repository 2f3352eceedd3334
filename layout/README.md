# int1 layout

## 1. Design

The first integrator is drawn by `layout/int1.py`, a klayout.db script that places the kit's SG13_dev
PCells one at a time and draws every wire as a rectangle. `make layout` writes `build/layout/int1.gds`
and `build/layout/int1_lvs.spice`, which is the schematic of int1 and its subcircuits without the
estimated wire loads (`cparasitic`), for LVS. `signoff run signoff/int1.toml` then runs the kit's
KLayout DRC deck on one thread, LVS, a C-only extraction and the row below on the extracted netlist.

The macro is 201 µm wide and 416 µm high (0.0836 mm², over the 0.08 mm² that the plan budgets for int1).
The capacitor array fills the upper 280 µm and the transistors, the Miller and boot capacitors and the
CMFB capacitors fill the lower 136 µm.

![int1 layout](../doc/int1_layout.png)

## 2. Capacitor array

The array has 17 × 29 sites at a pitch of 9.65 µm and is mirrored about its centre, so the P and N
halves of every capacitor share one centroid. CI1 is 150 units of 8.17 µm a side (the area of the
schematic's 100 µm square), and each CI1 row shares one Metal5 bottom plate. Cin and Cu are units of
8.11 µm. The rows, from the bottom, are listed below.

| Rows | Content |
|---|---|
| 0, 28 | dummy row |
| 1 to 5, 23 to 27 | CI1 P (sump over x1p), 15 units a row |
| 6 to 10, 18 to 22 | CI1 N (sumn over x1n), 15 units a row |
| 11, 14, 17 | dummy row |
| 12 and 16 | N side: Cu at columns 5, 7, 9, 11 and Cin at 6, 10, with Cin at 8 in row 16 |
| 13 and 15 | P side: the same pattern, with Cin at 8 in row 15 |

Column 8 of rows 12 and 13 holds a smaller dummy whose plates are both on the row's top strip.
Columns 0 and 16 and the ends of the Cin and Cu rows are dummies, which are tied top to bottom and
to VSSA. The P nets leave the array on the left and the N nets on the right: the summing node on
TopMetal1, x1 on Metal5, the Cin and Cu tops on TopMetal2 and their bottoms on Metal4 and Metal3.

The CI1 rows are grouped five by five. Rows that alternated P N N P put 256 fF between x1p and x1n
and 83 fF between sump and sumn, and the blocks leave 51 fF and 17 fF. The dummy rows 11 and 17 keep
the Cin and Cu rows from coupling to the CI1 plates of one side only, and row 14 gives every Cin and
Cu row one dummy neighbour and one of the other side, so the tops of both sides see the same.

## 3. Transistors and routing

Six rows of transistors are placed under the array: the NMOS switches and the three bootstrapped
switches, their PMOS with the CMFB transmission gates, the OTA tail in two halves with the bias
mirrors and the output loads, the CMFB NMOS around the ABBA input pair, the fixed first-stage loads in
ABBA with their mirror diodes, and the output stage with the common-mode loads in ABBA, the zero
resistors and the power-down devices. Every transistor has its own body tap. Gates and drains reach
Metal3 rails above their row and sources and taps the rails below it, and Metal4 trunks join the
rails of a net. A rail of a quiet net (summing nodes, tops, cmc, the CMFB refresh nodes, d1, zp/zn,
bias) never runs on the track beside a rail of a gate line or a switched node. The summing nodes and
tops have only supplies beside them and no switched rail two tracks away, and the two halves of a
pair (sump and sumn, tp and tn, d1p and d1n and so on) share one track, so their stubs are equally
long. The input pins run the whole height of the rows to the bottom edge, so their trunks are placed
last, at a mirrored pair of x at least 3 µm from every other trunk, and their rails have only supplies
on the tracks beside them (doc/failures/pin-short-trunk.md).

The Miller capacitors sit over the sides of the transistor rows, on the x1 trunks, and the boot
capacitors over their switches. The boot caps of the input switches and the bottom short are 10.15 µm a side (156 fF), because
the drawn gate and top nets add about 40 fF to the 20 fF of their devices. The CMFB
capacitors sit below the last rail channel, because a few fF from a phase line onto their plates
moved the output common mode by 24 mV in the step bench. Every port is a Metal4 trunk that ends at
the bottom edge with its label there.

## 4. Results

The run of `signoff run signoff/int1.toml` on the present drawing (run P in the README's results) gave
the results below.

| Check | Result |
|---|---|
| DRC, kit deck, one thread | no violation |
| LVS | 134 devices and 31 ports match |
| Extraction | 3235 fF of wiring |
| int1_step.step_mv, 39 mV to 47.6 mV | 42.58 mV, the figure over typical, slow and fast |
| Planted fault (`layout/faults/swapped_unit.patch`) | caught by LVS |

The extracted capacitance of the signal nets, in fF to every other net, is listed below.

| Net | P | N |
|---|---|---|
| sum | 314 | 309 |
| t | 80 | 81 |
| b | 153 | 128 |
| d | 187 | 177 |
| x1 | 582 | 569 |
| d1 (ota1) | 92 | 82 |
| vin | 13 | 18 |

Bench settle at slow holds the transfer error from 50 ns to the end of φ2 on this extraction. Its
figure moves with ota1's common-mode balance, m5, the Miller caps and the phase in which the CMFB
refreshes (doc/failures/ota1-settling.md), so the settling rows must be checked on the layout whenever
any of them changes.

With the first ota1, the offset bench without mismatch gave −0.19 mV on the schematic and +0.69 mV on
the extracted layout at typical. Removing from the extracted netlist the capacitance between the summing nodes or
tops and the gate lines (tops, topi, rst, dac, bots, boti, the CMFB phases) took an earlier cut from
0.64 mV to 0.21 mV, and removing all their coupling to nets other than the supplies and the bottom
plates took it to 0.007 mV. The remaining couplings are a few tenths of a fF to about 1 fF each, from
the stubs of the switches and the input pair. The spread over mismatch comes from ota1 itself, and its
analysis is in doc/failures/int1-offset.md. Density and antenna rules were not run.
