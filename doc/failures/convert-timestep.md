# convert: step control stalls at a phase launch

## 1. Failure

Whole-macro conversions stopped with "Timestep too small" about 4 ns after a CLK edge, as a phase NOR
tripped and the phase lines switched every gate line behind them. Each stop repeats at the same time
when the same deck is run again (typical 0.45 V at 8.129 µs, slow −0.45 V at 8.006 µs, slow 0.2 V at
10.131 µs, slow 0.45 V at 5.006 µs, fast 0.45 V at 5.253 µs in the first cut). ngspice reports the
first bad node as VREF, and `set ngdebug` shows that it is already NaN on the first failed solve.
Raised gmin, current tolerance and node shunts, more iterations a step, a shorter first step,
trapezoidal integration, a tighter pivot threshold and the KLU solver each moved the stop but did not
remove it.

## 2. Cause

The step that fails is the one that spans the launch of a phase. A saved run of the stop at typical
0.45 V shows the last accepted step (153 ps, ending at 4066.82 ns) with the phase generator's RC node
fb2 at 0.59 V, its restoring inverter half switched and the NOR output still low. The step after it
must carry the restoring pair, the NOR, the phase drivers, the switch drivers and the switches from
one state to the other in one Newton solve. The PSP and R3_CMC models are OSDI devices without voltage
limiting, so an iterate of a small gate node overshoots far out of range, a device returns NaN, and
every retry at a smaller step starts from that state and fails too.

In the first cut the RC tail of the feedback drove the NOR inputs directly, and the convert deck set
its own reltol of 1e-3, which overrode the gear and 1e-4 of the sign-off header. XSPICE also cut trtol
to 1 once the d_cosim logic was present.

## 3. Fix

In phasegen each RC node (fb1, fb2) now reaches its NOR through a restoring pair of small inverters
(0.3/0.9 µm, then 0.5/1 µm), so no slow ramp drives a gate that launches a phase. Their trip lies
within 5 mV of the NOR input that they replace (0.647 V against 0.642 V at typical, 0.563 V against
0.561 V at slow, 0.724 V against 0.723 V at fast, from a DC sweep of both gates), so the gap keeps its
corner tracking (3.12 ns at typical, 2.34 ns at fast, phase width 56.7 ns at slow, phases bench).

The convert deck sets no reltol, so gear with reltol 1e-4 from the sign-off configuration holds, and
`set xtrtol=7` comes in through the configuration's spice init. Its charge, current and gmin floors
stay, with their reason in the deck.

The restoring pair and a 500 ps step cap were not enough. With both, typical 0.45 V still stopped at
4.0668 µs (three runs of the same deck), and KLU moved that stop to 13.254 µs. The deck therefore
places breakpoints every 0.5 ns from 1.5 ns to 9 ns after every CLK edge, the window in which a phase
launches at every corner. ngspice cuts the step at each breakpoint to a tenth of the spacing, so the
launch is carried over several short steps. A side run with breakpoints from 1.5 ns to 7 ns and no
step cap took the same input to its end (code 807, the ideal being 805.5), and −0.45 V as well (264
against 265.5), in 19 min against 24 min for the capped deck on the same loaded machine, because the
steps between launches can grow again. The deck extends the window to 9 ns, because at slow a phase
rises about 7 ns after its CLK edge (phases bench). With that deck all 15 conversions of the three
corners ran to their end.

## 4. Status

The weakness of ngspice stays, so a stop can still happen wherever a large step lands on a gate
cascade outside the breakpoint window. Every stop met is recorded here with its corner, input and
time.

The KLU solver was tried once more on the present design, to save time, on one conversion at slow
0.2 V: it ran to its end with the same code (656) in 1135 s of analysis against 1260 s with the
default solver, 1079 s of which load the devices. It is not taken: it changes the numerical path of
all fifteen conversions, on which a stop moved by KLU was met before, for 10 % of one bench.
