# cmfb_sc: common-mode sense lost at the top of the output swing

## 1. Cause

The refresh caps of the CMFB met the OTA outputs through single 0.5/0.13 µm NMOS switches. With a
0.4 V x2 step the positive output of ota2 reaches 0.55 V, where that switch no longer follows at
slow (1.08 V, −40 °C). The refresh node on that side lagged its output by 57 mV at the end of φ2, so
the sensed common mode was one-sided and the x2 common mode settled 30 mV high and still rising.

## 2. Fix

The two output-side switches are small transmission gates (0.5 µm NMOS with 1.5 µm PMOS). The
switches on the VCM side stay single NMOS devices.
