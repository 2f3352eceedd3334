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
| VINP, VINN | input | differential input, ±0.5 V, common mode 0.3 V to 0.9 V |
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
