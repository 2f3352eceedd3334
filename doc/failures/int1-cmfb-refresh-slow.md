# int1: CMFB refresh too weak at slow

## 1. Cause

The cmc-side switches of cmfb_sc were single PMOS devices of 1/0.13 µm. VBC sits near 0.55 V at ss,
1.08 V and −40 °C, where such a PMOS has almost no drive, so the refresh cap never reached VBC and the
output common mode of ota1 settled 87 mV below VCM in the settle bench. A 0.5/1 µm transmission gate
still had 280 kΩ at that level, and the slow refresh left a common-mode transient in each transfer
that showed up as a slow differential tail.

## 2. Fix

The cmc-side switches are transmission gates of 2 µm NMOS and 4 µm PMOS (70 kΩ at 0.55 V at slow). The
output common mode is now within 3 mV of VCM at slow and typical, and the settle error at slow fell from
0.023 % to 0.012 %.
