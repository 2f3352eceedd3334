# ota1: output common mode off by up to 40 mV over the corners

## 1. Cause

The SC CMFB holds cmc − VCM equal to VBC − VCM, so it has no gain against a mismatch between the current
that the second stage needs and the current that the VBC copies give at cmc = VBC. The second stage was
1 µm long and mirrored its current from 4 µm first-stage loads, so the ratio moved with the process. The
output common mode sat 28 mV above VCM at slow and 40 mV below it at fast. The summing nodes take that
level at reset, and the tops at VCM then kick the common mode at every transfer.

## 2. Fix

The first-stage loads and the second stage now share one length (2 µm), so the ratio is set by the
widths alone. The output common mode stays within 3 mV of VCM at slow and typical and within 25 mV at
fast.
