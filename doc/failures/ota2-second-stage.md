# ota2 second stage starved

## 1. Failure

The first ota2 had a 2.2/1 µm second-stage NMOS. ota2_loop gave 38° of transfer-phase phase margin
and −3° in reset at typical, and the OTA drew 21 µA.

## 2. Cause

The second-stage current is set by the NMOS at the d1 level, and the CMFB moves the PMOS loads to
match it. With 8 µm long loads and a 1 µm long second stage, 2.2 µm carried only 2.8 µA a side, so
the output pole sat below the unity-gain frequency.

## 3. Fix

The second stage is 6.4/1 µm in two fingers, about 5 to 10 µA a side at typical and fast. The
transfer-phase margin is 62° at slow and 70° or more at typical and fast, and the reset margin is 54°
or more at every corner.
