# First-integrator switches

## 1. Design

The first integrator switches its input caps, its DAC1 caps, the cap tops, the reset across CI1 and the
refresh caps of its CMFB. Each switch is sized for its worst level at slow (ss, 1.08 V, −40 °C), where the
thresholds are highest and the supply lowest. Switches that sit near VCM (0.35 V) or VSSA are single
NMOS devices, because an NMOS gate has at least 0.7 V of drive there. The DAC1 path to VREF is a
transmission gate of four times the minimum size.

The input switches, the input bottom-plate short and the C21 sampling switches of int2 carry signal
anywhere from 0 V to 1.05 V, where a transmission gate has a dead band at slow (section 3). They are
bootstrapped NMOS switches, one cell (bootsw) for all five.

## 2. Bootstrapped switch

While the switch is open, the boot cap is charged to VDDA, its bottom held at VSSA and its top
pulled to VDDA by a PMOS whose gate is the switch gate. When the gate line rises, the cap top is connected
to the gate and the bottom to the channel, so the gate sits a fixed boost above the signal. The bottom is
tied to both channel ends through two small devices, so it sits at their mean. While the two ends still
differ at turn-on, as across the bottom short at the start of φ2, the gate then stays within the boost
plus half the difference of either end. The gate pull-down has a cascode at VDDA, so no device carries
the boosted gate against VSSA.

The boost is set by the boot cap against the load of the gate node, about 20 fF. The table below gives it
at 40 ns into the on phase, from the standalone runs that sized the cell and from bench stress.

| Corner | Level | Boost | Fraction of VDDA |
|---|---|---|---|
| slow | 0.05 V | 0.90 V | 0.84 |
| slow | 1.05 V | 0.83 V | 0.76 |
| fast | 1.05 V | 0.88 V | 0.67 |

At fast and low levels the charge PMOS conducts from VDDA while the gate is below VDDA, so the gate sits
near VDDA there, 1.13 V above a level of 0.05 V. The gate stays within 1.32 V of either channel end in
every case.

The drawn int1 adds about 40 fF of wiring to the gate and top nets, and with 75 fF the boost of its
input switches fell to 0.65 V at fast (0.49 VDDA). bootsw therefore takes its cap side as a parameter
(cb, 7.02 µm or 75 fF by default), and int1's input switches and its bottom short use 10.15 µm
(156 fF), which restores 0.88 V at fast on the extracted int1 (`signoff sim signoff/adc.toml stress
--corner fast`). With 75 fF the bottom short did not close at slow with both plates near 0.8 V
(doc/failures/int1-bottom-short-boost.md). The C21 switches of int2 keep 75 fF.

The gate lines keep each bootstrap open in IDLE and power-down, so the boot caps stay charged, the pins
draw nothing and the Cin bottom plates float between the open switches.

## 3. Transmission gate at mid-rail

A transmission gate of 16/0.13 µm NMOS and 48/0.13 µm PMOS, eight times the minimum gate, is below 5 kΩ
at slow only under 0.55 V and above 0.8 V, and it peaks at 198 kΩ at 0.68 V, because both devices carry
body effect at mid-rail. The 8/24 µm gate that the input used before the bootstrap reached 46.9 kΩ there.
Bench ota1_loop prints the 16/48 µm figure as `ron_tg16_kohm`.

## 4. On-resistance at slow

The table gives the on-resistance of each switch over its signal range at slow. The bootstrapped switch
is measured by bench settle in a clocked transient: a copy settles a known 20 pF in each φ1 from 90 mV
above its level, on a ladder of levels from 1.05 V down to 0 V, and the resistance is the time constant
of that settling over 20 pF. The bottom short is measured in place on the extracted int1 by bench
settle: the bottom-plate difference decays from 3 ns to 8 ns into φ2 with the time constant given, the
worst of its six cases, and the resistance is that time constant over the series capacitance of both
sides, Cin and the extracted bottom-plate wiring (about 0.35 pF at slow). The other switches were
measured in a DC sweep (bench ota1_loop). Each was run as `signoff sim signoff/adc.toml BENCH --corner
slow`.

| Switch | Gate line | Device | Signal range | Ron, worst at slow | Limit |
|---|---|---|---|---|---|
| Input to VINP, VINN | bots | bootsw | 0 V to 1.05 V | 0.81 kΩ | 5 kΩ |
| Input bottoms shorted | boti | bootsw, 156 fF | 0.25 V to 0.8 V | about 5.2 kΩ (τ 1.81 ns on the drawn int1) | 5 kΩ |
| C21 sampling (int2) | b2s | bootsw | 0.1 V to 0.6 V | 0.49 kΩ | 5 kΩ |
| DAC1 bottom to VREF | dacp, dacn | TG 8/24 µm | 0.5 V | 2.60 kΩ | 5 kΩ |
| DAC1 bottom to VSSA | dacp, dacn | NMOS 4/0.13 µm | 0 V | 0.18 kΩ | |
| DAC1 bottoms shorted | dacs | NMOS 4/0.13 µm | 0.25 V | 0.45 kΩ | |
| Cap tops to VCM | tops | NMOS 2/0.13 µm | 0.35 V | 2.07 kΩ | |
| Cap tops to summing node | topi | NMOS 10/0.13 µm | 0.2 V to 0.5 V | 1.16 kΩ | |
| Reset across CI1 | rst | NMOS 4/0.13 µm | 0.2 V to 0.5 V | 4.37 kΩ | |
| CMFB refresh, VCM side | p2 (int1 refreshes in φ1) | NMOS 0.5/0.13 µm | 0.35 V | 11.6 kΩ | |
| CMFB refresh, output side | p1 | TG 0.5/1.5 µm | 0.2 V to 0.55 V | not measured | |
| CMFB refresh, cmc side | p1, p2 | TG 2/4 µm | 0.45 V to 0.95 V | 49 kΩ | |

The bottom short misses its 5 kΩ by about 4 % at a common mode of 0.8 V, where its channel carries the
most body bias. The plates still meet within about 10 ns, and the settling of the transfer is set by
ota1 (doc/failures/ota1-settling.md). The item stays in signoff/pending.

## 5. Device voltages

Bench stress runs int1 and int2 for two periods at fast with VINP at 1.05 V and VINN at 0.55 V, the top
of the input range, and takes the worst voltage between the terminals of every bootstrap device at every
point. The boosted gate of each main switch stays within 1.082 V of either channel end on the extracted
int1 (row boot_stress).
The devices that swing rail to rail in the off state (the charge PMOS, the gate pull-down and the control
of the top-to-gate PMOS) carry VDDA itself, and edges coupled through the boot cap add up to 9 mV, so the
worst over every device is 1.329 V on the schematic and 1.345 V on the extracted int1 against 1.32 V
(row boot_devices, listed as open).
