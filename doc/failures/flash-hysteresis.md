# Flash comparator hysteresis from the output latch

## 1. Failure

With the NOR latch driven straight from the StrongARM outputs, the flash bench found each threshold
from below, then put x2 1 mV either side of it. At typical six of the seven comparators failed to
rise at 1 mV below the threshold they had just been found at, while every fall at 1 mV above
worked. The comparators kept their previous decision for more than 1 mV of input.

## 2. Cause

The NOR gates hang on the two StrongARM output nodes, and their input capacitance (Miller part
included) depends on the state the latch holds. The two output nodes were therefore loaded unequally
at every fire, in the direction of the previous decision.

## 3. Fix

Each StrongARM output drives one small inverter, and the inverters drive a NAND latch. Both
inverters rest high in precharge whatever the latch holds, so the load is the same at every fire.
The comparator grows from 21 to 25 MOS.
