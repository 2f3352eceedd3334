# First-integrator switches

## 1. Design

The first integrator switches its input caps, its DAC1 caps, the cap tops, the reset across CI1 and the
refresh caps of its CMFB. Each switch is sized for its worst level at slow (ss, 1.08 V, −40 °C), where the
thresholds are highest and the supply lowest. Switches that sit near VCM (0.35 V) or VSSA are single
NMOS devices, because an NMOS gate has at least 0.7 V of drive there. The DAC1 path to VREF, the input
switches and the bottom-plate short are transmission gates of four times the minimum size.

At slow the input switches have a dead band near mid-rail, where neither device has drive left. A
bootstrapped NMOS input switch removed it in a first design. It was taken out while a stall of the
step control of ngspice in the whole converter was chased, and the transmission gates stay until it
is tried again. The input
rows of the table below are therefore missed at slow.

## 2. On-resistance at slow

The table gives the on-resistance of each switch over its signal range at slow. It was measured with
1 mV across the switch. The input gate figure comes from the sign-off run of CI, the others from the
`signoff sim` runs named below. The input switches were measured in a transient with their gate line
clocked at 8 MHz (bench settle), and the others in a DC sweep (bench ota1_loop), each run as
`signoff sim signoff/adc.toml BENCH --corner slow`.

| Switch | Gate line | Device | Signal range | Ron, worst at slow | Limit |
|---|---|---|---|---|---|
| Input to VINP, VINN | bots | TG 8/24 µm | 0.05 V to 1.03 V | 46.9 kΩ | 5 kΩ |
| Input bottoms shorted | boti | TG 8/24 µm | 0.3 V to 0.9 V | 46.9 kΩ (same gate) | 5 kΩ |
| DAC1 bottom to VREF | dacp, dacn | TG 8/24 µm | 0.5 V | 2.60 kΩ | 5 kΩ |
| DAC1 bottom to VSSA | dacp, dacn | NMOS 4/0.13 µm | 0 V | 0.18 kΩ | |
| DAC1 bottoms shorted | dacs | NMOS 4/0.13 µm | 0.25 V | 0.45 kΩ | |
| Cap tops to VCM | tops | NMOS 2/0.13 µm | 0.35 V | 2.07 kΩ | |
| Cap tops to summing node | topi | NMOS 10/0.13 µm | 0.2 V to 0.5 V | 1.16 kΩ | |
| Reset across CI1 | rst | NMOS 4/0.13 µm | 0.2 V to 0.5 V | 4.37 kΩ | |
| CMFB refresh, VCM side | p1 | NMOS 0.5/0.13 µm | 0.35 V | 11.6 kΩ | |
| CMFB refresh, output side | p2 | TG 0.5/1.5 µm | 0.2 V to 0.55 V | not measured | |
| CMFB refresh, cmc side | p1, p2 | TG 2/4 µm | 0.45 V to 0.95 V | 49 kΩ | |

The input range reaches 1.15 V at the top (common mode 0.9 V plus 0.25 V), which lies above VDDA at slow.
The measurement stops 50 mV below VDDA.

## 3. Transmission gate at mid-rail

A transmission gate of 16/0.13 µm NMOS and 48/0.13 µm PMOS, eight times the minimum gate, is below 5 kΩ
at slow only under 0.55 V and above 0.8 V, and it peaks at 198 kΩ at 0.68 V, because both devices carry
body effect at mid-rail. Bench ota1_loop prints it as the figure `ron_tg16_kohm` (198 kΩ at slow,
1.17 kΩ at typical, 0.17 kΩ at fast, from `signoff sim` at each corner). The 8/24 µm input gate was
measured by bench settle in the sign-off run of CI, clocked at 8 MHz with 1 mV across it in 50 mV steps
of level, and reached 46.9 kΩ at slow.
