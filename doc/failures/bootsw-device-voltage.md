# bootsw: device voltages over 1.32 V at fast

## 1. Failure

Bench stress runs int1 and int2 at fast (1.32 V, 105 °C) with VINP at 1.05 V and VINN at 0.55 V and
takes the worst voltage between any two terminals of any bootstrap device. The boosted gate of every
main switch stays within 1.07 V of its channel ends, but the worst over every device exceeds 1.32 V.

## 2. Cause

The devices that swing rail to rail while the switch is open (the PMOS that charges the cap top, the
top-to-gate PMOS and its control, the cascoded gate pull-down) hold VDDA across a gate or a channel by
design. Edges coupled through the boot cap and the gate lines push the gate slightly below VSSA and the
cap top slightly above VDDA, so these devices see VDDA plus the coupled step.

## 3. Attempts

Each attempt was run as `signoff sim signoff/adc.toml stress --corner fast`.

| Attempt | Change | Worst over every device |
|---|---|---|
| 1 | first cell, gate lines released by an ideal step in the bench | 1.356 V |
| 2 | bench releases its idle term over 1 ns, as a real driver does | 1.340 V |
| 3 | gate pull-down, bottom discharge and top charge widened from 1 µm to 2 µm | 1.329 V |

## 4. Status

The row boot_devices stays open in signoff/pending. The schematic read 1.329 V after attempt 3, and the
drawn int1 with its 156 fF input boot caps reads 1.348 V (bootsw-layout-boost.md, attempt 3). The
remaining excess is the coupled edge on rail-level nodes, which a wider hold device only divides
further.
