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
| benches/ | ngspice testbenches, the noise estimate, and the command benches of the model and the conversion |
| model/ | the real-number SystemVerilog model (one module a block), its Verilator testbench and its measurements |
| flow/ | the OpenROAD flow script of adc_logic, its constraints and its report |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, the logic testbenches (tests/rtl, tests/logic), test inputs and the planted faults |
| layout/ | the klayout.db script that draws int1, its planted fault and its layout note |
| crossings/ | the corners at the crossings of the ranges and the script that runs them outside CI |
| doc/ | datasheet and its plot script, internal signals, switch table, crossings, design review and design-failure notes |

## 4. Set-up and use

The project needs ngspice 45 with d_cosim and ivlng, Icarus Verilog, Verilator 5, OpenROAD-flow-scripts in
$FLOW_HOME, the IHP SG13G2 PDK in $PDK_ROOT and the sign-off command `signoff`. Two commands do all the set-up on a fresh machine and run the work.

    make convert VIN=0.2     # one 16-period conversion at typical, prints the code
    make test                # builds the logic and runs the tests

`make layout` draws int1 into build/layout, which both sign-off configurations need. `make model` builds the
Verilator model, and `make flow` runs the OpenROAD flow of the logic. `make signoff` runs
the sign-off of signoff/adc.toml, and `.ci/run` runs every configuration in signoff/, as CI does.

## 5. Sign-off

`signoff` is a tool that the project needs. It runs every bench of signoff/adc.toml at the typical, slow
and fast corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. A row not met yet stays in signoff/pending with its figure and reason, and
the verdict is then SIGNOFF OPEN.

## 6. Results

The converter is on transistors with int1 drawn (layout/int1.py, 201 µm × 416 µm) and every other block a
schematic with estimated wire loads. signoff/adc.toml simulates the extracted int1 (C only), and
signoff/int1.toml runs its DRC, LVS, extraction and one row. Run CI2 is `.ci/run` in a clean clone of
commit d20cdc9 with an empty HOME, on the first ota1 (before the bottom short, ota1 and int1's CMFB phases
were mended); it took 6659 s. Run I is `signoff sim signoff/adc.toml BENCH --corner C` and `signoff run
signoff/int1.toml` on the redesigned int1 (CMFB refreshed in φ1, m5 80/1 µm, 2.1 pF Miller caps). Run CI4
is `.ci/run` in a clean clone of commit 715e37e, the design of run I, with an empty HOME: SIGNOFF PASS for
int1, and for adc SIGNOFF FAIL on one row not listed then, pin_short, which is now in signoff/pending;
every other row was met or pending, with the figures of run I. It took 6509 s. Run CI5 is `.ci/run` in a
clean clone of commit ae88038 (the same design; the conversion run ends at 19.4 µs, model_int1 and offset
take coarser step caps, section 7) with an empty HOME: SIGNOFF PASS for int1, SIGNOFF OPEN for adc, every
row that fails listed in signoff/pending; it took 6668 s. Run P is `signoff sim signoff/adc.toml BENCH
--corner C` and `signoff run signoff/int1.toml` after the input-pin trunks of int1 were moved 3 µm clear of
every other trunk (doc/failures/pin-short-trunk.md), the present drawing; runs I, CI4 and CI5 were made
on the drawing before, which differs only in the wiring of the two pins and of the rails in the two
channels under the array. Run CI6 is `.ci/run` in a clean clone of commit 5fdaad9, the present drawing,
with an empty HOME: SIGNOFF PASS for int1, SIGNOFF OPEN for adc (45 of 48 rows met, the three others
listed in signoff/pending); it took 6558 s. Every figure below is the worst over the corners of its row unless the row
says otherwise.

| Row | Limit | Figure | Corner | View, run |
|---|---|---|---|---|
| convert_typical, convert_corners | ≤ 4, ≤ 6 codes | 0.5 codes, 0.5 codes (15 conversions) | typical, all | extracted, CI5 |
| agree | ≤ 1 code | 1 code | all | model and extracted, CI5 |
| sndr | ≥ 74 dB | **73.6 dB** (open); 75.0 dB at typical, 75.9 dB at slow | fast | model on the extracted int1, CI6 |
| inl | ≤ 1 LSB | 0.61 LSB | fast | model on the extracted int1, CI6 |
| power | ≤ 1.0 mW | 0.507 mW | typical | extracted, CI5 |
| pin_short (project) | ≤ 1 µA | 0.409 µA at slow with vin −0.45 V, peak; 0.172 µA at typical, 0.119 µA at fast | slow | extracted, CI6 |
| settling, settling_cm025/055/080, settling_x030_*, settling_x034_* (project) | ≤ 0.02 % | 0.0181 %, the worst of 18 transfers (x1 ending near 0.34 V, common mode 0.8 V); 0.0124 % with x1 ending near 0.13 V | slow | extracted, P and CI6 |
| int1_ron_input, int2_ron_c21 (project) | ≤ 5 kΩ | 0.81 kΩ, 0.49 kΩ, a bootsw copy with 75 fF and no wiring | slow | schematic, I |
| boot_stress (project) | ≤ 1.32 V | 1.071 V | fast | extracted, I |
| boot_devices (project) | ≤ 1.32 V | **1.341 V** (open) | fast | extracted, I |
| noise | ≤ 60 µV | 34.5 µV, ota1's flicker from 3.7 Hz, with an ideal bias, CMFB, VCM and noiseless switches | slow, 105 °C | schematic .noise and kT/C, I |
| offset | ±6 mV, mean ± 3σ of 10 samples | −1.90 mV to 3.71 mV | typical | extracted, P and CI6 |
| offset_phi2 (project) | ±6 mV, mean ± 3σ of 40 samples | −3.07 mV to 2.73 mV | typical | extracted, I |
| pd_current, pin_pd (project) | ≤ 5 µA, ≤ 100 nA | 2.47 µA, 5.3 nA | fast | extracted, I |
| wake_bias, wake_cm | ≤ 1 %, ≤ 5 mV | 0.0007 %, 0.51 mV | all | extracted, I |
| bias_start | ≤ 1 % | 0.032 % | all | CI4 |
| ota1_pm, ota1_cm_pm, ota1_reset_pm | ≥ 60°, ≥ 45°, ≥ 45° | 62.1°, 81.0°, 62.1° | fast | extracted, I |
| ota2_pm, ota2_cm_pm, ota2_reset_pm | ≥ 60°, ≥ 45°, ≥ 45° | 46.8° (open), 123.6°, 47.3° | all | extracted, CI4 |
| int1_ron_vref (project) | ≤ 5 kΩ | 2.60 kΩ | slow | extracted, I |
| flash_decision, flash_threshold, flash_cm (project) | ≤ 50 ns, ≤ 12 mV, 0.2 V to 0.32 V | 2 ns, 1.25 mV, 0.26 V | slow | CI4 |
| phase_gap, phase_width, enable_latch (project) | ≥ 2 ns, ≥ 55 ns, ≤ 100 mV | 2.34 ns, 56.7 ns, 0.11 mV | all | CI4 |
| logic_sequence, logic_bench, logic_reset | 0 failures, 0, 0 unknown bits | 0, 0, 0 | typical | RTL, model with ideal parameters, CI4 |
| setup_slack, hold_slack, route_violations | ≥ 0 ns, ≥ 0 ns, 0 | 56.98 ns (slow), 0.128 ns (fast), 0 | slow and fast Liberty | flow/run.sh, CI4 |
| int1_step (int1.toml) | 39 mV to 47.6 mV | 42.58 mV | all | extracted, I |

int1 passes DRC on one thread with the kit's deck and LVS (134 devices, 31 ports, run I), and its planted fault
(a Cin unit moved onto the Cu bottom) is caught by LVS. Antenna and density rules were not run. The
crossing runs are in doc/crossings.md.

The power figure is the mean of VDDA, VDDD and VREF power over the 16 periods. VDDD feeds only the
transistor buffers between the logic and the core, because the logic runs in d_cosim and draws no
power in the simulation, so the power of the synthesised logic is not in it.

No conversion of the sign-off runs with the input common mode at the top of its range. One 16-period
conversion at slow with VINP and VINN at 0.8 V ± 0.225 V (`make convert CORNER=slow VIN=0.45 VICM=0.8`)
is run outside CI, because it takes about 35 minutes. With the bottom short at 75 fF it returned code 762
against the ideal 805.5, and with 156 fF code 807, both on the first ota1.

The rows not met and the parts not built are listed with their reasons in signoff/pending, which CI
prints.

## 7. Simulation time

A 16-period conversion of the whole macro (tmadc with the logic in d_cosim) simulates 19.4 µs of
transient (19.9 µs up to run CI4). With bootsw in place, one conversion at slow 0.45 V took 36.7 min while about ten
simulations shared the eight cores (`signoff sim signoff/adc.toml convert --corner slow --at vin=0.45`,
schematic int1), and one at typical 0.45 V took 20 min with about six sharing them. No time on a quiet
core was measured then. With the extracted int1 and the 156 fF input boot caps, one conversion at
typical 0.45 V took 23.3 min with at most three other simulations running in its first ten minutes and
none after (run F). Every figure is far over the target of 8 minutes on one core. The convert deck keeps
raised charge, current and gmin floors, with their reason in the deck, and places step breakpoints
around each phase launch in place of a step cap (doc/failures/convert-timestep.md).

The convert bench now also runs two block benches of the model (about 2.5 min) after each conversion.
Run CI2 took 6659 s (111 min), far over the 60 min aimed for and close to the 120 min at which a run
fails: its 15 conversions and three more at vin = 0 for the row pin_short took about 38 min a round
with the other benches sharing the cores, and the planted fault of the model reran the model bench at
every corner. pin_short now takes the conversions of convert_corners, which removes those three. The
CI run on landing commit 2e22463 took 6638 s (111 min), and run CI4, with bench settle at 24.2 µs of
transient for its eighteen transfers (about 20 min of one core at slow, 8 min before), 6509 s (108 min).
The landing CI of commit 1343a90 (the same design) did not end within its 7200 s, so the time is cut
without touching a tolerance. Runs S are single ngspice runs of decks that run CI4 composed, each with
one edit, with three conversions and four smaller runs sharing the eight cores. The conversion ends
60 ns after the last figure it needs (VALID rises 19.2535 µs in at every corner of CI4). model_int1
caps its step at 0.25 ns instead of 0.1 ns: each x1 end moved by at most 3.4 µV, in 105 s against
194 s at slow (runs S). offset caps it at 0.5 ns instead of 0.2 ns: offset_mv moved by 0.0013 mV, in
84 s against 131 s at typical, sample 1 (runs S). .ci/run runs the tests beside the sign-off. Two
cuts were tried on one conversion at slow 0.2 V and not taken (runs S): the KLU solver, 1135 s of
analysis against 1260 s (1079 s of which load the devices), and no step breakpoints, 1175 s; each
changes the numerical path on which a stop at a phase launch was met before
(doc/failures/convert-timestep.md).
Run CI5 (`.ci/run` in a clean clone of commit ae88038, empty HOME) took 6668 s (111 min): 717
CPU-minutes, the conversions 2028 s to 2157 s each, the model fault 1003 s at the tail. The machine
ran the benches that this change does not touch about 20 % slower than in CI4 (ota1_loop at typical
612 s against 484 s, ota2_loop 107 s against 78 s, phases 107 s against 80 s), so the two wall times
do not compare directly; the run stays far over the 30 min aimed for and near the 120 min limit.
