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
| CI2 | `.ci/run` in a clean clone of commit d20cdc9 with an empty HOME |
| G | `signoff sim signoff/adc.toml model --corner C` and `... wake --corner typical`, the model fed by its block benches on the extracted int1, with the first ota1; CI2 gives the same SNDR and INL |
| H | `signoff sim signoff/adc.toml BENCH --corner C` on the redrawn int1 with the second ota1 (settle, ota1_loop, noise, offset_phi2, wake, stress, pd and a conversion at slow with the input common mode at 0.8 V) |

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
| SNDR, 64 periods, 0.45 V sine | ≥ 74 dB | **73.4 dB** | 74.4 dB | **71.5 dB** | model, G |
| ENOB, referred to a 0.5 V sine | | 12.06 | 12.21 | 11.73 | model, G |
| INL at 12 bits over ±0.45 V | ≤ 1 LSB | 0.50 LSB | 0.43 LSB | 0.75 LSB | model, G |
| DNL at 12 bits, smoothed | | 0.27 LSB | 0.19 LSB | 0.24 LSB | model, G |
| Gain error, 64 periods | | 0.33 % | 0.34 % | 0.52 % | model, G |
| Offset, nominal devices | | 0.77 mV | 0.68 mV | 0.83 mV | model, G |
| Input-referred noise, 64 periods, flicker from 10 Hz, first ota1 | | 45.1 µV | 39.9 µV | 50.6 µV | schematic .noise and kT/C, G |
| Input-referred noise, slow 105 °C, flicker from 3.7 Hz | ≤ 60 µV | | 34.4 µV | | schematic .noise and kT/C, an estimate, H |
| 16-period resolution, rms | | 0.30 codes, 9.20 bits | 0.29 codes, 9.21 bits | 0.30 codes, 9.20 bits | model, G |
| Offset, mean ± 3σ, 10 mismatch samples, first ota1 | ±6 mV | −2.54 mV to 5.12 mV | | | extracted, CI2 |
| ota1 offset in φ2 referred to the input, mean ± 3σ, 40 mismatch samples | ±6 mV | −3.54 mV to 3.40 mV | | | extracted, H |
| 16-period code against the ideal transfer | ≤ 4 (typical), ≤ 6 codes | 0.5 codes | 1.5 codes | 1.5 codes | extracted, CI2 |
| Model against transistors, 16-period code | ≤ 1 code | 0 codes | 1 code | 1 code | model and extracted, CI2 |
| Active power | ≤ 1.0 mW | 0.459 mW | | | extracted, CI2 |
| Power-down current, VDDA and VREF | ≤ 5 µA | | | 2.43 µA | extracted, CI2 |
| Wake-up, bias error 2 µs after PD falls | ≤ 1 % | 0.0021 % worst | | | extracted, CI2 |
| Wake-up, OTA output CM error against its final value at 2 µs | ≤ 5 mV | 3.42 mV worst, first ota1 | | | extracted, CI2 |
| First-integrator settling, largest error from 50 ns to the end of φ2, common mode 0.25 V, 0.55 V, 0.8 V | ≤ 0.02 % | | 0.0165 %, 0.0187 %, **0.0233 %** | | extracted, H |
| ota1 phase margin, worst configuration | ≥ 60° | 70.8° | 72.6° | 65.7° | extracted, H |
| ota2 phase margin | ≥ 60° | **51.3°** | **57.0°** | **46.8°** | schematic, CI2 |

The noise row is an estimate, and it takes parts of the network as ideal. It is the .noise of ota1
alone in its φ2 network, with noiseless switches, an ideal 10 µA bias, an ideal CMFB and an ideal VCM,
with ota1's flicker integrated from 3.7 Hz (the reciprocal of the 0.27 s record of 4096 conversions
behind the SNDR figure), plus the kT/C of both phases. The bias cell, the CMFB and the switches of
the whole int1 are not in it, so the margin to the limit is smaller than the figure suggests.

The model's SNDR holds the quantization of the loop, ota1's finite and level-dependent gain, the
settling of both paths and the seeded noise of the noise bench. ota1's gain of 687 V/V (57 dB) at
typical, 563 V/V at fast and falling to 120 V/V at 0.4 V of output there, below the 70 dB of the plan,
and the noise of 45 µV to 51 µV, against 35 µV in the plan, put it 0.6 dB under the limit at typical
and 2.5 dB under at fast (doc/failures/model-sndr.md).

## 6. Linearity

The INL comes from a DC sweep of the model over ±0.45 V with 8 points per 12-bit LSB and the noise off.
Codes and levels are averaged in each LSB and the averaged transfer is fitted with a least-squares line.
The bow follows ota1's finite gain, which makes the first integrator leak.

![Transfer and INL of the model at typical](inl.png)

## 7. Spectrum and noise

The SNDR comes from 4096 back-to-back 64-period conversions of a coherent 0.45 V sine (67 cycles in the
record) with the model's noise on and seed 1. The second and third harmonics sit near −83 dB and −80 dB.

![Output spectrum of the model at typical](spectrum.png)

The histogram shows 1000 conversions of 0 V with the noise on.

![Code histogram of the model at 0 V](noise_histogram.png)

## 8. Power and wake-up

The macro draws 0.46 mW while converting at typical and 2.4 µA of leakage in power-down at fast. After
PD falls, the bias settles within 1 % and both OTA output common modes within 5 mV of their final values
in 2 µs, with the clock running and the integrators in reset (1.4 mV at slow, 0.8 mV at fast, run H). The
switched-capacitor CMFB leaves those final values off VCM: 2 µs after PD falls, ota1's output common
mode sits 26 mV and ota2's 24 mV under VCM at fast, and 2 mV and 9 mV at slow (run H).

![Wake-up from power-down](wakeup.png)

## 9. Layout

The first integrator is drawn by layout/int1.py (201 µm × 413 µm): ota1 and its CMFB, the bootstrapped
and plain switches, and a common-centroid cap_cmim array of Cin, Cu and CI1 for both sides with a ring
of dummies. It passes the kit's DRC on one thread and LVS (125 devices, 31 ports), and every transistor
bench simulates its C-only extraction. The other blocks are schematics with estimated wire loads.

![Drawn first integrator](int1_layout.png)

## 10. Plots

doc/plots.py draws every plot of this datasheet except the layout, from the parameter file that a run of
the model bench writes (model.params) and the waveforms that a run of the wake bench writes
(wake_wave.txt). The plots above come from run G at typical.
