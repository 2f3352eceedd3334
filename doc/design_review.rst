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
     - A small φ1 top-plate switch, and a sampling-charge block bench that feeds the model.
     - model bench (not built yet, listed in signoff/pending)
   * - R10
     - Agreement within one code needs the φ1 settling of the input and DAC paths and the source
       impedances in the model.
     - serious
     - The model takes those terms from block benches at the same corner.
     - agree row (not built yet, listed in signoff/pending)
   * - R11
     - With φ1 on CLK high and the logic on the falling edge, SELP and SELN raced the delayed φ1.
     - serious
     - φ1 is the CLK-low phase, the logic acts on rising edges only and the switch drivers latch every
       enable in the phase opposite to the one that it gates.
     - convert at every corner, logic bench in tests/rtl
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
logs. The findings fixed so far are below. The remaining findings of that review (R16 to R20 and R22 to
R27, on the switches, the loop and start-up benches and the noise estimate) are not fixed yet, and the
rows that they touch stay in signoff/pending.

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
