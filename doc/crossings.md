# Crossings of the ranges

## 1. Runs

Each block's shortest bench was run once, outside CI, at the crossings below, with `crossings/run.sh`
(`make crossings`). It runs `signoff sim crossings/crossings.toml BENCH --corner C` for each bench and
corner, and for the input case `--at vinp_dc=0 --at vinn_dc=0.5` (settle) or `--at vin=-0.5 --at
vicm=0.25` (convert). crossings/crossings.toml adds the corners below to the locked three. The case of
ss at −40 °C and 1.08 V is the locked slow corner itself, so every bench's slow run in CI covers it.

| Corner | Process | Supply | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 °C | bcs |
| ss_rc_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_rc_wcs | ff | 1.32 V | 105 °C | wcs |

The runs started while int1's layout key went into signoff/adc.toml, so the benches that contain int1
ran on either view. The column int1 says which. Benches without int1 show a dash.

## 2. Results

The table gives the rows of each run. A figure in bold misses its row.

| Bench | Corner or input | int1 | Rows |
|---|---|---|---|
| settle | ff_hot_low | schematic | settling **0.0355 %**, Ron input 0.58 kΩ, Ron C21 0.40 kΩ |
| settle | ss_rc_bcs | schematic | settling 0.0035 %, Ron input 1.18 kΩ, Ron C21 0.62 kΩ |
| settle | ff_rc_wcs | schematic | settling 0.0093 %, Ron input 0.30 kΩ, Ron C21 0.25 kΩ |
| settle | slow, VINP 0 V, VINN 0.5 V | extracted | settling **0.0220 %**, Ron input 0.81 kΩ |
| settle | fast, VINP 0 V, VINN 0.5 V | extracted | settling **0.153 %**, Ron input 0.35 kΩ |
| convert | slow, VINP 0 V, VINN 0.5 V | extracted | 0.5 codes, 0.248 mW, pin short 0.32 µA |
| convert | fast, VINP 0 V, VINN 0.5 V | extracted | 0.5 codes, 0.796 mW, pin short 0.098 µA |
| stress | ff_hot_low | schematic | gate 1.087 V, devices 1.148 V |
| stress | ss_rc_bcs | schematic | gate 1.182 V, devices **1.368 V** |
| stress | ff_rc_wcs | schematic | gate 1.077 V, devices **1.330 V** |
| ota1_loop | ff_hot_low | schematic | PM **51.1°**, CM 107.0°, reset 60.7° |
| ota1_loop | ff_rc_wcs | schematic | PM **58.1°**, CM 114.4°, reset 69.3° |
| ota1_loop | ss_rc_bcs | schematic | **no figure**: an operating point failed (gmin and source stepping) |
| ota2_loop | ff_hot_low | extracted | PM **47.1°**, CM 124.0°, reset 48.5° |
| ota2_loop | ff_rc_wcs | extracted | PM **50.5°**, CM 122.0°, reset 51.0° |
| ota2_loop | ss_rc_bcs | extracted | **no figure**: no crossover found |
| bias_start | ff_hot_low, ss_rc_bcs, ff_rc_wcs | – | 0.0071 %, 0.027 %, 0.0014 % |
| flash | ff_hot_low, ss_rc_bcs, ff_rc_wcs | – | decision 1 ns, 2 ns, 0.8 ns; threshold 1.75 mV, 1.75 mV, 2.75 mV; CM 0.26 V |
| phases | ff_hot_low, ss_rc_bcs, ff_rc_wcs | – | gap 2.56 ns, 3.53 ns, 3.25 ns; width 59.0 ns, 58.0 ns, 58.5 ns |
| wake | ff_hot_low, ss_rc_bcs, ff_rc_wcs | extracted | bias 0.0007 %, 0.0018 %, 0.0001 %; CM 1.75 mV, 1.66 mV, 1.02 mV |
| pd | ff_hot_low, ss_rc_bcs, ff_rc_wcs | extracted | 2.09 µA, 0.057 µA, 2.49 µA; pins 5.3 nA, 0.0004 nA, 5.3 nA |

## 3. Misses

The settling of int1 misses 0.02 % with the input at the bottom of its common-mode range, at slow and
more at fast, and at ff with 1.08 V at 105 °C. The OTA margins miss as they do at the locked corners
(doc/failures/ota1-phase-margin.md, doc/failures/ota2-phase-margin.md), and both loop benches give no
figure at ss with bcs rppd and cap_cmim. None of these was mended in the session. They are listed under
crossings in signoff/pending.
