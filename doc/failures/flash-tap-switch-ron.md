# Outer flash thresholds moved by unequal tap switches

## 1. Failure

At slow the outer thresholds lay 7 to 9 mV outside ±0.3 V (comparator 0 at −308 mV, comparator 6
at +307 mV) with equal 4/0.13 µm NMOS switches from the cap bottoms to the taps. Typical was within
3 mV.

## 2. Cause

The fire kicks both cap tops of a comparator up by about 0.25 V. The kick reaches the bottoms, which
are held to their taps by the bottom switches. Comparators 0 and 6 use tap 4 (0.1 V) and tap 16
(0.4 V), where an NMOS at 1.08 V and −40 °C has about three times less overdrive, so the bottom on
tap 16 follows the kick further. The common-mode kick becomes a differential error that widens the
outer thresholds.

## 3. Fix

The switch width grows with the tap level, from 4 µm on tap 4 to 11 µm on tap 16, which equalises
the on-resistance at slow.
