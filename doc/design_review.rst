Design review
=============

1. Findings
-----------

The plan of the converter was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan and reported only faults that they could show. The table below
keeps each finding with its severity, the fix taken into the design and the test or run of this project
that covers it. A run named here is one of the benches of the sign-off configuration, run with
``signoff run signoff/adc.toml`` in CI unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A one-pole settling estimate hid the slew and two-pole tail of ota1. At ss, 1.08 V, −40 °C the
       worst injection (0.65 pC) needs about 55 ns to reach 0.02 %, over the 50 ns limit.
     - serious
     - ota1 is designed for a phase margin of 70° or more in φ2 at the slow corner, with a budget of
       0.35 mW.
     - settle at slow (row settling), ota1_loop at every corner
   * - R2
     - Full conversions for the offset run and faults aimed at convert would take CI far over 30 min.
     - serious
     - The offset bench is a short run of int1 and int2 over two periods. Planted faults aim at short
       benches.
     - offset (two periods), CI wall time printed by .ci/run
   * - R3
     - Resetting with the outputs shorted left A·Vos·Ron/(2·Rout) on CI1, about 1.4 mV σ at the input.
     - serious
     - Both OTAs share one common mode, so reset is a plain switch across each CI and leaves only
       (1 + Cp/CI)·Vos.
     - offset with mismatch, from reset release
   * - R4
     - C21 and DAC2 carry 0.71·Vos2 to the input at N = 16, so a small ota2 pair fails the offset row.
     - serious
     - ota2 offset σ of 0.5 mV or less and ota1 σ of 0.45 mV or less, budgeted at N = 16.
     - offset (prints the 16-period offset)
   * - R5
     - Flash tops reset to VCM with the bottoms on the taps made the comparators fire near 0.5 V CM,
       where the PMOS pair misses 50 ns for 1 mV at the slow corner.
     - serious
     - x2 is sampled on the cap bottoms with the tops at VCM, then the bottoms go to the taps. The
       comparators fire near 0.27 V and the logic inverts the sign.
     - flash bench at slow (project rows flash_decision, flash_cm), convert
   * - R6
     - With all positive injections first x1 reached −13.1 units inside the period.
     - minor
     - The majority sign is injected first, which bounds x1 to ±12.1 units.
     - logic bench (tests/rtl) checks the bound and the injection counts, convert prints x1_peak_v
   * - R7
     - A minimum transmission gate has 40 kΩ at 0.54 V at ss, −40 °C, 1.08 V, so a switch at mid-rail
       inside the φ2 loop or on the input settles too slowly.
     - fatal
     - One common mode of 0.35 V for both OTAs, CI1 of 15 pF, C21 of 1.875 pF, and input and C21
       switches sized for 5 kΩ or less over the signal range at the slow corner. The input switches
       are transmission gates for now and still have a dead band near mid-rail at slow. The
       bootstrapped switches that removed it were taken out while a simulator stall was chased.
     - settle and convert at slow, ota1_loop at every corner, the switch table in doc/switches.md,
       project row int1_ron_input (open, listed in signoff/pending)
   * - R8
     - A ladder cut at the VREF end drops 6.7 % of the ladder voltage at the slow corner and moves the
       outer thresholds by 20 mV.
     - serious
     - The ladder and VCM divider are cut by NMOS switches at their VSSA ends.
     - flash bench at slow (project row flash_threshold)
   * - R9
     - Input-sampling charge injection is signal dependent, 236 µV peak to peak with a 4 µm top switch.
     - serious
     - A small φ1 top-plate switch (2 µm), and a sampling-charge block bench that feeds the model.
     - model bench: benches/model_int1.sp measures the int1 transfer of eleven DC levels over ±0.45 V
       on the extracted int1 and fits the sampling error that the model adds (rows sndr and inl)
   * - R10
     - Agreement within one code needs the φ1 settling of the input and DAC paths and the source
       impedances in the model.
     - serious
     - The model takes those terms from block benches at the same corner.
     - agree row: convert runs the transistor conversion and the model, fed by benches/model_int1.sp
       (φ1 settling of both paths with the bench's 1 kΩ and 200 Ω sources) and benches/model_ota.sp
       (VREF drop), on the same input at the same corner
   * - R11
     - With φ1 on CLK high and the logic on the falling edge, SELP and SELN raced the delayed φ1.
     - serious
     - φ1 is the CLK-low phase, the logic acts on rising edges only and the switch drivers latch every
       enable in the phase opposite to the one that it gates.
     - convert at every corner, logic bench in tests/rtl, logic bench around the model in tests/logic
   * - R12
     - The VCM divider recharges about 8 pF at release, so wake_cm fails with 50 kΩ or with sampling
       switches that toggle during WAKE.
     - serious
     - Thevenin resistance of 10 kΩ or less, cut at the VSSA end, sampling switches idle while RST_INT
       is asserted.
     - wake at every corner
   * - R13
     - A minimum gate to VREF settles the DAC1 unit to 3τ at the slow corner and costs 4 to 7 codes.
     - serious
     - DAC1 VREF switches are sized for 5 kΩ or less at 0.5 V at the slow corner.
     - convert at slow, the switch table in doc/switches.md
   * - R14
     - ota2 in plain reset runs at β = 1 with compensation set for β ≈ 0.21 and can ring.
     - serious
     - Both OTAs keep 45° or more at β = 1 with the reset load.
     - ota1_loop and ota2_loop print reset_pm_deg (project rows ota1_reset_pm, ota2_reset_pm), wake

2. Second review of the plan
----------------------------

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - An enable that gates φ2 was latched only in φ1. The logic changes it on the rising edge, the same
       edge that closes that latch, so a fast logic path can let the new value into the closing latch.
       The flash strobe of sub-period 6 can then be lost, or come in sub-period 5 on the old sample.
     - serious
     - Every enable first passes a latch that is transparent while P2 is high. An enable that gates a
       φ2 line passes a second latch, transparent while P1 is high, after it. The second latch then sees
       a change only after P2 has risen, which is after P1 has fallen.
     - swdrv (cells/swdrv.spice), phases bench (project row enable_latch), convert at every corner
   * - S2
     - A controller that drops REQ when it sees the one-cycle VALID is seen by the logic with REQ still
       high at the next edge, which starts an unwanted conversion that can mix two inputs.
     - serious
     - One cycle (HOLD) follows VALID, and REQ is sampled at its end to choose between RESET and IDLE.
       A REQ dropped on VALID ends the request.
     - sequence testbench in tests/rtl, run by make test and by the project row logic_sequence
       (drops REQ on VALID and checks that the macro sleeps, and holds REQ for back-to-back
       conversions)

3. Review of the first-cut converter
------------------------------------

The first converter on transistors was reviewed from its netlists, benches, sign-off configuration and
logs, and a second reviewer then read the fixes of R15 to R22 against the specification and the
circuits and found R23 to R27. Each finding is below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - Five of 15 conversions stopped on 'Timestep too small' about 4 ns after a CLK edge. The step
       that fails spans the launch of a phase (restoring stage, NOR, phase drivers, switch drivers and
       switches in one Newton solve), an iterate of the OSDI devices, which have no voltage limiting,
       runs out of range and turns NaN, and every retry starts from it. The slow RC tail of the phase
       generator drove the NOR inputs directly.
     - fatal
     - A restoring pair of small inverters between each RC node and its NOR input, with a trip within
       5 mV of the NOR's at every corner. The convert deck sets no reltol and xtrtol is 7. Because the
       pair and a 500 ps step cap still stopped at typical 0.45 V (4.0668 µs), the deck places step
       breakpoints every 0.5 ns from 1.5 ns to 9 ns after each CLK edge instead of the cap.
     - convert at every corner and input, each run finishing; phases bench (phase_gap, phase_width);
       doc/failures/convert-timestep.md
   * - R21
     - The convert deck set reltol to 1e-3, ten times the project's, so its figures could not show a
       one-code agreement.
     - serious
     - The deck sets no reltol. Its charge, current and gmin floors stay, with their reason in the deck.
     - convert at every corner
   * - R16
     - The input transmission gates had a dead band near mid-rail at slow (46.9 kΩ for 8/24 µm, 198 kΩ
       for 16/48 µm), so settling read 0.117 % against 0.02 %. The C21 gates reached about 10 kΩ at
       0.55 V, and the input range reached 1.15 V, above VDDA at slow.
     - serious
     - The input switches, the input bottom short and the C21 sampling switches are one bootstrapped
       NMOS cell, bootsw. The input common mode is 0.25 V to 0.8 V, so every pin level lies in 0 V to
       1.05 V.
     - settle at slow (settling 0.0123 %, int1_ron_input 0.81 kΩ, int2_ron_c21 0.49 kΩ), convert at
       every corner, doc/switches.md
   * - R17
     - bias_start and wake judged each copy against its own final value, so a bias that never starts
       read 0 % and passed, and the start-up fault was caught only where the .ic levels happened to
       start the loop.
     - serious
     - Each bias copy is held against its own final value, against the median of the eight copies and
       the median against its designed range of 5 µA to 20 µA. Initial states are forced from sources at
       fractions of the corner's supply through switches that open after 1 ns. wake holds the bias
       current against the same range and each OTA output common mode against its final value, and
       within 30 mV of VCM as a check that the loop works.
     - bias_start at every corner, the planted fault bias_no_startup (caught at typical and slow; at
       fast 105 °C leakage starts the core without the start-up), wake at every corner
   * - R18
     - ota1_loop measured the φ2 transfer and reset only, and ota2_loop used ideal bias sources.
     - serious
     - Both benches run the product's int1, int2 and flash cells, biased by the bias and vcm cells, in
       every configuration (transfer, C21 or flash sampling, hold, reset), and take the worst. The loop
       gain comes from current injected at the summing nodes and at the outputs, checked against a
       broken-loop run within 0.25°. The new figures miss the 60° rows: ota1 50.6° at fast in the
       transfer, ota2 46.8° at fast in flash sampling. ota2's compensation was raised to 0.63 pF and
       42 µm; ota1's trade against settling is in doc/failures/ota1-phase-margin.md.
     - ota1_loop and ota2_loop at every corner; rows ota1_pm and ota2_pm open in signoff/pending
   * - R19
     - The idle term of the φ1 lines came from latch A alone, so in the φ2 in which RST_INT rose the
       input switches, the bottom short and the cap tops were on together and shorted the pins.
     - serious
     - The cap tops take the idle term from both latches, so it asserts in φ1 only. The input switches
       take latch A, steady through φ1, and are held open while idle (R27), so they never close in φ2.
     - project row pin_short in convert at every corner (peak current from VINP to VINN in that φ2,
       71 pA at typical 0.45 V)
   * - R20
     - noise.py referred ota1 flicker noise to the input with the white-noise weight, counted DAC1 kT/C
       in seven sub-periods and took the cap edge term per metre.
     - serious
     - The OTA spectrum is weighted by the conversion's own |H(f)|², built from the sub-period weights
       of the 64-period conversion, DAC1 is counted in all eight sub-periods, and the edge term is per
       µm. The tests include known 1/f and white spectra and a time-domain check of the 1/f weighting.
     - noise at slow (50.5 µV), tests/test_noise.py
   * - R22
     - offset and settle reached their operating point only by the transient fallback, and pd left out
       VDDD without saying so.
     - minor
     - offset, settle, pd, wake and stress start from a power-up ramp with uic; the loop benches converge
       their operating points by gmin stepping. pd states that its figure is VDDA and VREF, and that VDDD
       feeds only the logic.
     - offset, settle and pd, with no fallback note in their logs
   * - R23
     - A bootstrap at 1.32 V held its gate near IN + VDDA, 1.82 V from the far plate of the bottom
       short at fast with the inputs at 1.05 V and 0.55 V.
     - serious
     - The boost is about 0.67·VDDA at fast on the drawn int1 (156 fF on the input switches against
       about 60 fF of devices and wiring), the boot cap bottom sits at the mean of both channel ends in
       every use, and the gate pull-down is cascoded at VDDA.
     - bench stress at fast on the extracted int1: project row boot_stress (boosted gate to channel,
       1.087 V) and row boot_devices (every device, 1.348 V, open,
       doc/failures/bootsw-device-voltage.md)
   * - R24
     - A bootstrapped switch has no DC on-state, so an operating point or an AC bench reads it as off.
     - serious
     - The Ron rows come from the φ1 settling of a known 20 pF in a clocked transient (bench settle), with
       known-answer tests of that measure on ideal resistors (tests/test_ron_measure.py). The loop
       benches take a configuration with a bootstrap closed from a clocked transient.
     - settle at slow, tests/test_ron_measure.py, ota1_loop and ota2_loop
   * - R25
     - The conversion time was measured with the deck's raised floors; dropping them would have taken
       CI near 100 min.
     - serious
     - The deck keeps chgtol, abstol and gmin with their reason and no reltol. The step breakpoints of
       R15 replace the 500 ps cap.
     - CI wall time printed by .ci/run, README section 7
   * - R26
     - A 0.3 V floor on the input common mode cut off the bottom 60 codes of the 16-period scale for a
       ground-referenced sensor read against VINN at VREF.
     - serious
     - The input common mode is 0.25 V to 0.8 V and the NMOS bootstraps have most drive at 0 V.
     - crossing runs of settle and convert at slow and fast with VINP at 0 V and VINN at 0.5 V
       (doc/crossings.md)
   * - R27
     - The idle term held the input switches on through IDLE, WAKE and RESET, so the boosted nodes
       drooped by leakage and inputs above about 0.8 V left the bottoms floating.
     - minor
     - Idle holds the input switches and the bottom short open, so the boot caps stay charged and the
       pins draw nothing in power-down. The Cin bottoms float in power-down.
     - pd, wake and convert from power-down

4. Review of the drawn first integrator
---------------------------------------

The drawn int1 and the figures of its benches were reviewed against the specification. The cases
below changed the benches and the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R30
     - settle read one instant 50 ns into φ2, on a zero crossing of ota1's ringing, at one common mode.
     - serious
     - settle takes the largest error from 50 ns to the end of φ2, both signs, at 0.25 V, 0.55 V and
       0.8 V, and ota1 was redesigned.
     - settle at slow (rows settling, settling_cm025, settling_cm055, settling_cm080)
   * - R30a
     - Steps where a conversion takes them, x1 ending near ±0.3 V, missed 0.02 % (0.059 %).
     - serious
     - int1's CMFB refreshes in φ1; m5 80/1 µm, Miller caps 2.1 pF.
     - settle at slow, eighteen transfers (rows settling_x030_*, settling_x034_*)
   * - R30b
     - README and datasheet gave settling as met from x1 near 0.13 V alone.
     - minor
     - Both give the present figures and runs.
     - README section 6, datasheet section 5
   * - R34
     - With 75 fF the drawn bottom short stayed open at slow with the plates near 0.8 V, so each
       transfer lost input charge.
     - serious
     - The bottom short takes 156 fF, as the input switches, in the cell and the drawing.
     - settle at slow (row settling_cm080), a conversion at slow with the common mode at 0.8 V
   * - R4
     - Ten mismatch samples passed the offset row on one draw, while 40 gave 7.4 mV against 6 mV.
     - serious
     - ota1's loads are current sources off d1 and its pair grew to 160/1 µm in weak inversion.
     - offset_phi2 at typical, 40 samples (project row offset_phi2), offset
   * - R32
     - The noise figure integrated ota1's flicker from an unstated 10 Hz and did not say what it took
       as ideal.
     - serious
     - Flicker is integrated from 3.7 Hz, the reciprocal of the SNDR record, and the datasheet states
       the ideal parts of the estimate.
     - noise at slow, 105 °C (row noise)
