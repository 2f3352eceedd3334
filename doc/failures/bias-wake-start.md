# Bias start after power-down at slow

## 1. Cause

The wake bench on adc_core missed wake_cm at slow (ota1 common mode 22.8 mV off at 2 µs, ota2
14.5 mV). The bias itself met its row, but it only started between 0.5 µs and 1 µs after PD fell.
The arm node of the start-up was held low in power-down and had to be charged after release by the
deliberately weak detector pull-up (a few nA at −40 °C). The OTA common modes could only start to
settle once the bias was up, and 1 µs was not enough for them.

## 2. Fix

arm is now held high in power-down by a PMOS on PDB, and an NMOS on PDB in series with the start-up
device cuts its path while PD is high, so nothing flows in power-down. The detector pull-up now
returns to VDDA rather than to PDB. The start-up therefore acts as soon as PD falls.

With the change the bias passes 86 % of its final current 5 ns after PD falls at slow, and the wake
bench at slow gives 2.1 mV for ota1 and 1.4 mV for ota2 at 2 µs.
