# bootsw: boost of the drawn int1 under its design floor

## 1. Failure

Bench stress on the extracted int1 at fast reads a boost of 0.65 V (0.49 VDDA) on the input switch at
1.05 V, against 0.88 V on the schematic. The bench holds the boost inside 0.6 to 0.9 of the supply, so
its figure gate_v becomes 99 and the row boot_stress fails on the layout.

## 2. Cause

The 75 fF boot cap was sized against about 20 fF of device load on the gate and top nets. In the drawn
int1 the gate net runs across the transistor rows, and the wiring adds about as much again.

## 3. Attempts

| Attempt | Change | Boost at fast, layout | settle at slow, layout |
|---|---|---|---|
| 1 | 75 fF (first cut) | 0.65 V | 0.0069 % |
| 2 | 156 fF in the cell and the drawing | 0.88 V (gate 1.11 V to channel) | 0.26 % |
| 3 | 156 fF (10.15 µm) on the input switches only, 75 fF on the bottom short and in int2 | 0.88 V (gate 1.087 V to channel) | 0.0104 % |

Each was run as `signoff sim signoff/adc.toml stress --corner fast` and `signoff sim signoff/adc.toml
settle --corner slow` with int1's layout key in place. Attempt 3 differs from attempt 2 in the cap of
the bottom short (and of the C21 switches, which bench settle does not load), so the settling loss came
with the larger cap on the bottom short. Its bottom plate is discharged to VSSA while open and takes its
charge from bp and bn when it closes in φ2, which the input switches take from the pins in φ1 instead.

## 4. Status

Attempt 3 is kept. bootsw takes its cap side as the parameter cb (7.02 µm by default), and int1's input
switches set it to 10.15 µm in the schematic and the drawing. boot_stress is met on the drawn int1 at
1.087 V. The bottom short keeps 75 fF, and its boost on the layout is not held by any row.
