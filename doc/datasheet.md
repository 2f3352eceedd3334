# turnaround_monitor_adc datasheet

## 1. Description

turnaround_monitor_adc is a second-order incremental ADC hard macro on IHP SG13G2 for the diagnostic
monitor of an optical-transceiver controller. It converts a ±0.5 V differential input against a 0.5 V
reference in 64 periods of an 8 MHz clock into a 14-bit word, or in 16 periods into an 11-bit word when
the static pin FAST is high. It sleeps in power-down between readings and wakes on REQ.

The feedback DAC of the first integrator is a single unit capacitor pair, injected in seven of the eight
sub-periods of each modulator period with a sign set by the 3-bit flash code, majority sign first. Every
DAC level is made by the same pair, so its mismatch never reaches the transfer curve. The second
integrator has a parallel seven-capacitor DAC, whose mismatch is divided by the loop gain
(Agnes, Bonizzoni and Maloberti, "High-resolution multi-bit second-order incremental converter with
1.5-µV residual offset and 94-dB SFDR", section 2).

Each figure below names its source: the real-number model (model), the transistor schematic with
estimated wire loads (schematic), or the schematic with the drawn first integrator extracted (extracted).
Every transistor bench of the sign-off simulates the extracted first integrator. The runs are these.

| Run | Command |
|---|---|
| CI4 | `.ci/run` in a clean clone of commit 715e37e, the design of run I, with an empty HOME |
| CI5 | `.ci/run` in a clean clone of commit ae88038, the design of run I with the shorter conversion run and the step caps of model_int1 (0.25 ns) and offset (0.5 ns), with an empty HOME |
| I | `signoff sim signoff/adc.toml BENCH --corner C` and `signoff run signoff/int1.toml` on int1 with its CMFB refreshed in φ1, m5 80/1 µm, 2.1 pF Miller caps (settle, ota1_loop, wake, noise, stress, pd, model, offset_phi2, offset) |
| P | the same commands on the present drawing, whose input-pin trunks keep 3 µm from every other trunk and whose pin rails have only supplies beside them (settle at slow, offset at typical, convert at slow and fast); I, CI4 and CI5 ran on the drawing before, which differs only in that wiring |
| CI6 | `.ci/run` in a clean clone of commit 5fdaad9, the present drawing, with an empty HOME |

## 2. Pins

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 V to 1.32 V |
| VDDD, VSSD | supply | logic supply |
| VINP, VINN | input | differential input, ±0.5 V, common mode 0.25 V to 0.8 V |
| VREF | input | 0.5 V reference |
| CLK | input | 8 MHz clock, φ1 is the low half |
| RST_N | input | asynchronous reset of the logic, active low |
| REQ | input | conversion request, sampled on rising CLK edges |
| FAST | input | 16 periods when high, 64 when low, taken at the start of a conversion |
| CODE[13:0] | output | conversion result, new while VALID is high |
| VALID | output | high for one CLK cycle with each new code |
| BUSY | output | high from REQ to the end of the sequence |

## 3. Operating conditions

The macro is specified over the ranges below. The sign-off corners are typical (tt, 1.2 V, 27 °C), slow
(ss, 1.08 V, −40 °C, worst-case rppd and cap_cmim) and fast (ff, 1.32 V, 105 °C, best-case rppd and
cap_cmim).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −40 | 27 | 105 | °C |
| VREF, through 200 Ω on the bench | | 0.5 | | V |
| Input, differential | −0.5 | | 0.5 | V |
| Input common mode | 0.25 | 0.55 | 0.8 | V |
| CLK | | 8 | | MHz |

## 4. Transfer

The code is the weighted sum of the N + 1 flash decisions of a conversion, so the ideal transfers are
exact lines with one code of quantization.

| Mode | Ideal code | 1 code | Conversion time from REQ |
|---|---|---|---|
| 64 periods (FAST low) | 10080·Vin/V + 7507.5 | 99.2 µV | 67 µs |
| 16 periods (FAST high) | 600·Vin/V + 535.5 | 1.67 mV | 19 µs |

Back to back, with REQ held, a 64-period conversion repeats every 65.25 µs.

## 5. Characteristics

The converter gives the figures below. A limit is the specification's, and a figure in bold misses it
(signoff/pending holds each miss with its reason).

| Parameter | Limit | Typical | Slow | Fast | Source, run |
|---|---|---|---|---|---|
| SNDR, 64 periods, 0.45 V sine | ≥ 74 dB | 75.0 dB | 75.9 dB | **73.6 dB** | model, CI6 |
| ENOB, referred to a 0.5 V sine | | 12.32 | 12.51 | 12.12 | model, CI5 |
| INL at 12 bits over ±0.45 V | ≤ 1 LSB | 0.47 LSB | 0.39 LSB | 0.61 LSB | model, CI6 |
| DNL at 12 bits, smoothed | | 0.21 LSB | 0.16 LSB | 0.26 LSB | model, CI5 |
| Gain error, 64 periods | | 0.43 % | 0.39 % | 0.43 % | model, CI5 |
| Offset, nominal devices | | 0.60 mV | 0.62 mV | 0.52 mV | model, CI5 |
| Input-referred noise, 64 periods, flicker from 3.7 Hz | | 30.8 µV | 27.2 µV | 34.8 µV | schematic .noise and kT/C, I |
| Input-referred noise, slow 105 °C, flicker from 3.7 Hz | ≤ 60 µV | | 34.5 µV | | schematic .noise and kT/C, an estimate, I |
| 16-period resolution, rms | | 0.29 codes, 9.21 bits | 0.29 codes, 9.22 bits | 0.29 codes, 9.21 bits | model, CI5 |
| Offset, mean ± 3σ, 10 mismatch samples | ±6 mV | −1.90 mV to 3.71 mV | | | extracted, P |
| ota1 offset in φ2 referred to the input, mean ± 3σ, 40 mismatch samples | ±6 mV | −3.07 mV to 2.73 mV | | | extracted, I |
| 16-period code against the ideal transfer | ≤ 4 (typical), ≤ 6 codes | 0.5 codes | 0.5 codes | 0.5 codes | extracted, CI5 |
| Model against transistors, 16-period code | ≤ 1 code | 1 code worst of the 15 conversions | | | model and extracted, CI5 |
| Active power | ≤ 1.0 mW | 0.507 mW | | | extracted, CI5 |
| Power-down current, VDDA and VREF | ≤ 5 µA | | | 2.47 µA | extracted, I |
| Wake-up, bias error 2 µs after PD falls | ≤ 1 % | 0.00067 % | 0.00035 % | 0.00070 % | extracted, I |
| Wake-up, OTA output CM error against its final value at 2 µs | ≤ 5 mV | 0.019 mV | 0.049 mV | 0.51 mV | extracted, I |
| First-integrator settling, largest error from 50 ns to the end of φ2, both signs, common modes 0.25 V, 0.55 V and 0.8 V, steps ending at x1 = 0.13 V, 0.30 V and 0.34 V | ≤ 0.02 % | | 0.0124 %, 0.0171 %, 0.0181 % | | extracted, P |
| ota1 phase margin, worst configuration | ≥ 60° | 71.4° | 76.0° | 62.1° | extracted, I |
| ota2 phase margin | ≥ 60° | **51.3°** | **57.0°** | **46.8°** | schematic, CI4 |

The noise row is an estimate, and it takes parts of the network as ideal. It is the .noise of ota1
alone in its φ2 network, with noiseless switches, an ideal 10 µA bias, an ideal CMFB and an ideal VCM,
with ota1's flicker integrated from 3.7 Hz (the reciprocal of the 0.27 s record of 4096 conversions
behind the SNDR figure), plus the kT/C of both phases. The bias cell, the CMFB and the switches of
the whole int1 are not in it, so the margin to the limit is smaller than the figure suggests.

The model's SNDR holds the quantization of the loop, ota1's finite and level-dependent gain, the
settling of both paths and the seeded noise of the noise bench. ota1's gain of 702 V/V (57 dB) at
typical and 560 V/V at fast, falling to 251 V/V at 0.4 V of output there, below the 70 dB of the plan,
with the noise of 27 µV to 35 µV (gains from run CI5), put it 1.0 dB over the limit at typical and
0.4 dB under at fast (run CI6; doc/failures/model-sndr.md).

## 6. Linearity

The INL comes from a DC sweep of the model over ±0.45 V with 8 points per 12-bit LSB and the noise off.
Codes and levels are averaged in each LSB and the averaged transfer is fitted with a least-squares line.
The bow follows ota1's finite gain, which makes the first integrator leak.

![Transfer and INL of the model at typical](inl.png)

## 7. Spectrum and noise

The SNDR comes from 4096 back-to-back 64-period conversions of a coherent 0.45 V sine (67 cycles in the
record) with the model's noise on and seed 1. The second and third harmonics sit near −85 dB and −80 dB.

![Output spectrum of the model at typical](spectrum.png)

The histogram shows 1000 conversions of 0 V with the noise on.

![Code histogram of the model at 0 V](noise_histogram.png)

## 8. Power and wake-up

The macro draws 0.51 mW while converting at typical (CI5) and 2.5 µA of leakage in power-down at fast
(run I). After PD falls, the bias settles within 1 % and both OTA output
common modes within 5 mV of their final values in 2 µs, with the clock running and the integrators in
reset (0.05 mV at slow, 0.51 mV at fast, run I). The switched-capacitor CMFB leaves those final values
off VCM: 2 µs after PD falls, ota1's output common mode sits 21 mV and ota2's 23 mV under VCM at fast,
and 3 mV and 8 mV at slow (run I).

![Wake-up from power-down](wakeup.png)

## 9. Layout

The first integrator is drawn by layout/int1.py (201 µm × 416 µm): ota1 and its CMFB, the bootstrapped
and plain switches, and a common-centroid cap_cmim array of Cin, Cu and CI1 for both sides with a ring
of dummies. It passes the kit's DRC on one thread and LVS (125 devices, 31 ports), and every transistor
bench simulates its C-only extraction. The other blocks are schematics with estimated wire loads.

![Drawn first integrator](int1_layout.png)

## 10. Plots

doc/plots.py draws every plot of this datasheet except the layout, from the parameter file that a run of
the model bench writes (model.params) and the waveforms that a run of the wake bench writes
(wake_wave.txt). The plots above come from run I at typical.
