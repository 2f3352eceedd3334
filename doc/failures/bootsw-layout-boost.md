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
| 1 | 75 fF (kept) | 0.65 V | 0.0069 % |
| 2 | 156 fF in the cell and the drawing | 0.88 V (gate 1.11 V to channel) | 0.26 % |

Both were run as `signoff sim signoff/adc.toml stress --corner fast` and `signoff sim signoff/adc.toml
settle --corner slow` with int1's layout key in place. The cause of the settling loss with the larger cap
was not found in the session.

## 4. Status

The 75 fF cap is kept, since settling, a locked row, holds with it on the layout and the input switch
still settles its caps. boot_stress stays open in signoff/pending. Shorter gate wiring in the drawing, or
a larger cap together with the cause of the settling loss, is the next step.
