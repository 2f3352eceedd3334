# int1: bottom short open at slow with the input common mode at 0.8 V

## 1. Failure

Bench settle at slow (ss, 1.08 V, −40 °C, worst-case rppd and cap_cmim) on the extracted int1, with
VINP at 1.05 V and VINN at 0.55 V through 1 kΩ each, gave a transfer error of 11.8 % (positive step)
and 10.1 % (negative step) from 50 ns to the end of φ2, against 0.02 %. The bottom plates of Cin were
still hundreds of mV apart 50 ns into φ2, so each transfer left part of the input charge on Cin, and the
next φ1 recharged Cin from the input. A 16-period conversion at slow with the common mode at 0.8 V and
0.45 V of input returned code 762 against the ideal 805.5, an error of −43.5 codes against the 6 codes
of the conversion rows.

At the common modes of 0.55 V and 0.25 V the same bench gave 0.038 % to 0.27 %, and conversions at 0.55 V
met their rows, because the short closes there.

## 2. Cause

The bottom short (xboti) kept bootsw's 75 fF boot cap, while the drawn gate and top nets carry about
40 fF of wiring on 20 fF of devices (layout/README.md, section 3). At slow its boost was then too small
to turn the switch on with both plates near 0.8 V, where the channel also carries 0.8 V of body bias. The
earlier benches never ran the top of the common-mode range at slow: settle ran at 0.55 V alone, and the
Ron rows measure a 75 fF bootsw copy without wiring.

## 3. Fix

The bottom short takes the input switches' boot cap of 156 fF (10.15 µm a side) in cells/int1.spice and
in layout/int1.py. int1 passed DRC, LVS (121 devices, 31 ports) and extraction with it, and the planted
layout fault is still caught (`signoff run signoff/int1.toml`). In bench settle at slow the bottom-plate
difference now decays with a time constant of 1.7 ns in every case, and the transfer error at a common
mode of 0.8 V falls to 0.27 %.

That remaining error is the same at every common mode. The faster short kicks the summing nodes harder,
and the drawn ota1 does not settle that kick within 50 ns at slow, so the settling rows stay open on
ota1 (doc/failures/ota1-settling.md).

## 4. Runs

Each figure above comes from `signoff sim signoff/adc.toml settle --corner slow` and `signoff sim
signoff/adc.toml convert --corner slow --at vin=0.45 --at vicm=0.8` on the extracted int1, before and
after the fix.
