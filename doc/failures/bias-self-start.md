# Bias start-up masked by coupling

## 1. Cause

With the start-up device disconnected, the first bias_start bench still passed at every corner. At
every initial state it used, the loop was kicked out of its zero-current state by capacitive
coupling. In that cut, the rising PDB node at power-down release coupled into VBN through the gate
of the long detector pull-up (VBN jumped to about 0.1 V), and the other states started with nodes
far from their final values, whose first swings disturbed VBN as well. The bench therefore could
not show whether the start-up works.

## 2. Fix

bias_start now contains a copy that starts exactly at the zero-current rest state, with every node
on the supply side at the supply, and one that sees a 1 µs supply ramp. Without the start-up device
the rest copy stays off at slow and typical (err_pct 190 % and 100 %), because leakage is too small
to start the loop within 1.5 µs. At fast the leakage starts it in time, so the planted fault is
caught at slow and typical.
