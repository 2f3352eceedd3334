# turnaround_monitor_adc

turnaround_monitor_adc is a second-order incremental ADC hard macro on IHP SG13G2 for the diagnostic
monitor of an optical-transceiver controller. It converts a ±0.5 V differential input against a 0.5 V
reference in 64 periods of an 8 MHz clock (14-bit word, 12 effective bits planned), or in 16 periods
when the static pin FAST is high, for alarm readings. Between readings it sleeps in power-down and wakes
on REQ.

The feedback DAC of the first integrator is one unit capacitor pair. In each modulator period of eight
clock cycles it is injected in seven sub-periods, k times with the positive sign and 7 − k times with
the negative sign for a 3-bit code k, majority sign first. Every level is made by the same pair of
capacitors, so unit mismatch never reaches the transfer curve.

## 1. Design

The modulator is a cascade of two switched-capacitor integrators and a 3-bit flash. Both integrators
use fully differential two-stage Miller OTAs with a PMOS input pair and a switched-capacitor
common-mode loop, and both sit at one common mode, VCM = 0.35 V, so a plain switch across each
integrating capacitor resets them. The flash is seven StrongARM comparators on a 20-segment rppd ladder.
A beta-multiplier biases the OTAs, a cross-coupled NOR generator makes the non-overlapping phases, and
the switch drivers latch every logic enable in the phase opposite to the one that it gates. The logic
(adc_logic) sequences wake-up, reset and the N periods, drives DAC1 and DAC2 and builds the code with
two cascaded accumulators.

    VINP ─┐   ┌──────────── int1 ─────────────┐   ┌───── int2 ─────┐   ┌─ flash ─┐
    VINN ─┴──►│ Cin, DAC1 (one Cu pair) , ota1 ├──►│ C21, DAC2, ota2├──►│ 7 × SA  ├─ THERM[6:0]
              └──────────────▲────────────────┘   └───────▲────────┘   └────┬────┘      │
                             │ SELP SELN                  │ D2[6:0]         │           ▼
    CLK ──► phasegen ──► swdrv ◄──────────────── enables ─┴──────────── adc_logic ──► CODE[13:0]
                                                                   REQ FAST RST_N ──►   VALID BUSY
    VREF ──► bias, vcm, ladder, DAC1, DAC2

The loop obeys x1[n+1] = x1[n] + u − v[n] and x2[n+1] = x2[n] + x1[n] − 2·v[n] with v = 2k − 7 and
u = 10·Vin/V, and the first decision is forced to k = 4. The code is the weighted sum of the N + 1
decisions, which gives the ideal transfers below.

| Mode | Ideal code | 1 code |
|---|---|---|
| 16 periods (FAST high) | 600·Vin/V + 535.5 | 1.67 mV |
| 64 periods (FAST low) | 10080·Vin/V + 7507.5 | 99.2 µV |

A conversion runs IDLE (power-down), WAKE for 16 clocks, RESET for 8 clocks, N periods, then one clock
with VALID high and one more clock after which REQ is sampled again. A REQ still high starts the next
conversion at RESET, and a REQ dropped on VALID puts the macro back to sleep. A conversion takes 19 µs
(16 periods) or 67 µs (64 periods) from REQ.

## 2. Signal interface

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 V to 1.32 V |
| VDDD, VSSD | supply | logic supply |
| VINP, VINN | input | differential input, ±0.5 V, common mode 0.25 V to 0.8 V (pin levels 0 V to 1.05 V) |
| VREF | input | 0.5 V reference, about 15 µA |
| CLK | input | 8 MHz clock, φ1 is the low half |
| RST_N | input | asynchronous reset of the logic, active low |
| REQ | input | conversion request, sampled on rising CLK edges |
| FAST | input | 16 periods when high, 64 when low, sampled at the start of a conversion |
| CODE[13:0] | output | conversion result, valid while VALID is high |
| VALID | output | high for one CLK cycle when CODE is new |
| BUSY | output | high from REQ to the end of the sequence |

## 3. Files

The sources are laid out one view to a folder.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, from tmadc and adc_core down to tg |
| rtl/adc_logic.sv | the conversion logic, run inside ngspice by d_cosim (Icarus) |
| benches/ | ngspice testbenches and the noise estimate script |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, the logic testbench and the planted faults |
| doc/ | internal signals, switch table, design review and design-failure notes |

## 4. Set-up and use

The project needs ngspice 45 with d_cosim and ivlng, Icarus Verilog, the IHP SG13G2 PDK in $PDK_ROOT and
the sign-off command `signoff`. Two commands do all the set-up on a fresh machine and run the work.

    make convert VIN=0.2     # one 16-period conversion at typical, prints the code
    make test                # builds the logic and runs the tests

`make signoff` runs the whole sign-off, as CI does with `.ci/run`.

## 5. Sign-off

`signoff` is a tool that the project needs. It runs every bench of signoff/adc.toml at the typical, slow
and fast corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. A row not met yet stays in signoff/pending with its figure and reason, and
the verdict is then SIGNOFF OPEN.

## 6. Results

The first cut is a schematic on transistors, with estimated wire loads, run by the benches of
signoff/adc.toml. Run A is `.ci/run` in a clean clone of commit 3a37634, stopped once its single-run
benches had finished. Run C is `signoff sim signoff/adc.toml convert --corner C --at
vin=-0.45,-0.15,0,0.2,0.45` for each of the three corners, and `signoff sim signoff/adc.toml pd wake
phases`, on the circuits of the commit that holds this README, with the restoring pairs in phasegen and
the step breakpoints of the convert deck. All 15 conversions of run C ran to their end. Rows whose
benches did not change since run A keep the figure of run A or of the earlier run B (README of commit
8a09e8c). A whole `.ci/run` of this commit was not run in the session. Every source is the schematic.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| convert_typical | ≤ 4 codes | 0.5 to 1.5 codes, five inputs | typical | C |
| convert_corners | ≤ 6 codes | 1.5 codes worst of 15 (typical and fast ±0.45 V), 0.5 codes at every slow input | all | C |
| power | ≤ 1.0 mW | 0.451 mW (0.243 mW slow, 0.792 mW fast) | typical | C |
| x1 peak (R6, printed only) | | 0.481 V differential at 0.45 V | typical | C |
| noise | ≤ 60 µV | 28.9 µV (kT/C 15.6 µV, ota1 24.3 µV, an estimate from .noise) | slow, 105 °C | A |
| offset | ±6 mV (mean ± 3σ, 10 samples) | mean −0.18 mV, σ 1.72 mV | typical | A |
| settling | ≤ 0.02 % | 0.117 %, not met | slow | A |
| pd_current | ≤ 5 µA | 2.87 µA | fast | C |
| wake_bias | ≤ 1 % | 0.0016 % | slow | C |
| wake_cm | ≤ 5 mV | 2.13 mV | slow | C |
| int1_ron_input (project) | ≤ 5 kΩ | 46.9 kΩ, not met | slow | A |
| ota1_pm, ota1_cm_pm | ≥ 60°, ≥ 45° | 61.2° (fast), 121.1° (slow) | all | B |
| ota2_pm, ota2_cm_pm | ≥ 60°, ≥ 45° | 63.0° (fast), 138.1° (slow) | all | B |
| bias_start | ≤ 1 % | 0.026 %, worst of eight initial states | slow | B |
| ota1_reset_pm, ota2_reset_pm (project) | ≥ 45° | 82.7°, 55.2° | fast | B |
| int1_ron_vref (project) | ≤ 5 kΩ | 2.60 kΩ | slow | B |
| flash_decision, flash_threshold, flash_cm (project) | ≤ 50 ns, ≤ 12 mV, 0.2 V to 0.32 V | 2 ns, 1.25 mV, 0.26 V | slow | B |
| phase_gap, phase_width, enable_latch (project) | ≥ 2 ns, ≥ 55 ns, ≤ 100 mV | 2.34 ns (fast), 56.7 ns (slow), 0.11 mV (fast) | all | C |
| logic_sequence (project) | 0 failures | 0 | typical | `signoff sim signoff/adc.toml sequence` |
| sndr, inl, agree | | not built (model) | | |
| logic and flow rows | | not built | | |

The power figure is the mean of VDDA, VDDD and VREF power over the 16 periods. VDDD feeds only the
transistor buffers between the logic and the core, because the logic runs in d_cosim and draws no
power in the simulation, so the power of the synthesised logic is not in it.

The rows not met and the parts not built are listed with their reasons in signoff/pending, which CI
prints.

## 7. Simulation time

A 16-period conversion of the whole macro (tmadc with the logic in d_cosim, about 920 MOS) simulates
19.9 µs of transient. In run C the 15 conversions shared the eight cores and each took about 51 min
of wall time. A side run of typical 0.45 V, with breakpoints from 1.5 ns to 7 ns only, took 19 min
while about six simulations shared the machine. That is far over the target of 8 minutes on one
core, and no time on a quiet core was measured. The convert
deck keeps raised charge, current and gmin floors, with their reason in the deck, and places step
breakpoints around each phase launch in place of a step cap (doc/failures/convert-timestep.md).
