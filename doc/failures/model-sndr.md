# SNDR of the model under 74 dB at typical

## Symptom

The model bench, fed by its block benches on the extracted int1, gives 73.4 dB of SNDR at typical and
71.5 dB at fast against the 74 dB limit (`signoff sim signoff/adc.toml model --corner C`, run G). Slow
gives 74.4 dB. INL is met at 0.50, 0.43 and 0.75 LSB.

## Cause

Two terms of the plan's budget (28.6 µV of quantization and 35 µV of noise, 78 dB) are missed.

- Noise. The noise bench gives 45.1 µV at typical and 50.6 µV at fast for a 64-period conversion, most
  of it ota1's flicker noise with the conversion's weighting, against 35 µV in the budget. With no other
  error, 50.6 µV and the quantization alone leave 74.8 dB at fast.
- ota1 gain. The DC sweep of benches/model_ota.sp gives 687 V/V (57 dB) at typical, falling to 399 V/V
  at 0.4 V of output, and 563 V/V at fast, falling to 120 V/V, against the 70 dB of the plan. The operating point shows why: the first stage
  gives 24.9 V/V, because its NMOS loads sit at Vds = Vgs = 0.33 V with 8.8 µS each at 20 µA
  (an Early voltage near 2.3 V), and the second stage gives 27.6 V/V, because m5 sits at Vds = 0.35 V
  with 41.6 µS at 100 µA. The common mode of 0.35 V at every OTA node leaves the NMOS devices close to
  the edge of saturation. The finite gain makes the first integrator leak, which leaves a larger
  quantization residue and bends the transfer (the INL bow of the datasheet).

The model's own what-if runs on the typical parameter file separate the two terms.

| Change to the parameter file | SNDR | INL |
|---|---|---|
| none (run G) | 73.45 dB | 0.50 LSB |
| another noise seed | 73.52 dB | 0.50 LSB |
| ota1 gain table × 10 | 74.71 dB | 0.24 LSB |
| gain held flat at its value at 0 V | 73.52 dB | 0.50 LSB |
| noise off | 75.87 dB | 0.50 LSB |

The level dependence of the gain costs little. The gain itself and the noise cost about 1.3 dB and
2.4 dB.

The same what-if runs on the fast parameter file set the targets of a fix: both terms must move.

| ota1 gain table | Noise | SNDR at fast | INL at fast |
|---|---|---|---|
| as run G (563 V/V at 0 V) | 50.6 µV | 71.48 dB | 0.75 LSB |
| as run G | 35 µV | 72.38 dB | 0.75 LSB |
| × 4 | 50.6 µV | 73.52 dB | 0.39 LSB |
| × 4 | 40 µV | 74.45 dB | 0.39 LSB |
| × 10 | 35 µV | 75.23 dB | 0.32 LSB |

So ota1 needs about 67 dB held over its output swing at fast and the conversion noise 40 µV or less.

## Fix

Not fixed. A fix needs more gain in ota1 and less flicker noise. Longer NMOS devices raise the gain,
but the third offset attempt (doc/failures/int1-offset.md) put the loads and m5 at L = 4 µm and lost
ota1's phase margin (21.6° on the schematic) and settling (17.98 %), because the larger gates load the
first-stage node. A larger input pair for the flicker noise loads the same node. The fix is therefore a
new first stage for ota1 (a gain stage whose output node carries less gate area at the same gain) and a
new drawing of int1, which was not started. No design attempt has been made on this row yet, so it stays
in signoff/pending with its figure.
