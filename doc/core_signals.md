# Core signals and gate lines

## 1. Conventions

All quantities are differential. x1 = X1P − X1N rises with Vin = VINP − VINN, and x2 = X2P − X2N rises
with x1. Both OTAs sit at VCM = 0.35 V at their inputs and outputs. A positive DAC injection subtracts,
so x1 falls by one unit (26.7 mV) for each positive DAC1 injection and x2 falls by 100 mV for each
positive DAC2 pair.

A sub-period starts on the falling CLK edge. φ1 is the CLK-low half, φ2 the CLK-high half. The phase
generator gives P1, P1D (delayed P1), P2 and P2D with complements. P2 rises only after P1D has fallen,
and P1 only after P2D has fallen. In power-down every phase is low.

## 2. Logic enables

The logic changes its enables on rising CLK edges only. At the rising edge inside sub-period j − 1 it
sets every enable for sub-period j. The switch drivers hold each enable in two latches. Latch A is
transparent while P2 is high and feeds the φ1-gated lines. Latch B follows A, is transparent while P1
is high and feeds the φ2-gated lines, so a φ2 line never sees a logic edge that races the closing of
its latch.

| Enable | High during | Meaning |
|---|---|---|
| PD | IDLE | power-down, static |
| RST_INT | IDLE, WAKE, RESET | integrator reset, input sampling idle |
| SELP | sub-periods with a positive DAC1 injection | |
| SELN | sub-periods with a negative DAC1 injection | |
| S2 | sub-period 0 | C21 samples x1, DAC2 samples its code |
| I2 | sub-periods 0 to 5 | integrator 2 transfers in each φ2 |
| CMP | sub-period 6 | flash samples x2 in φ1 and fires in φ2 |
| D2[6:0] | whole period | DAC2 thermometer code, D2[i] = 1 for i < k |
| THERM[6:0] | output of the flash | THERM[i] = 1 when x2 < (i − 3)·0.1 V |

## 3. Gate lines

Every line is a pair, the line and its complement with the suffix _b, for a transmission gate. Here
idle = A(RST_INT) or PD.

| Line | Logic | Switch |
|---|---|---|
| tops | P1 or idle | int1 cap tops (input and DAC1) to VCM |
| bots | P1D or idle | int1 input-cap bottoms to VINP and VINN |
| topi | P2 and not B(RST_INT) and not PD | int1 cap tops to the summing nodes |
| boti | P2D and not B(RST_INT) and not PD | int1 input-cap bottoms shorted |
| dacp | P1D and A(SELP) | DAC1 P-half bottom to VSSA, N-half bottom to VREF (x1 falls) |
| dacn | P1D and A(SELN) | DAC1 P-half bottom to VREF, N-half bottom to VSSA (x1 rises) |
| dacs | P2D or not (A(SELP) or A(SELN)) | DAC1 bottoms shorted |
| rst | B(RST_INT) or PD | reset switch across CI1 and CI2 |
| t2s | (P1 and A(S2)) or PD | C21 and DAC2 tops to VCM |
| b2s | P1D and A(S2) | C21 bottoms to X1P and X1N |
| t2i | P2 and B(I2) and not PD | C21 and DAC2 tops to the int2 summing nodes |
| b2i | P2D and B(I2) | C21 and DAC2 bottoms shorted |
| dp2_i | P1D and A(S2) and A(D2[i]) | DAC2 pair i: P-half bottom to VSSA, N-half to VREF (x2 falls) |
| dn2_i | P1D and A(S2) and not A(D2[i]) | DAC2 pair i: P-half bottom to VREF, N-half to VSSA |
| ftop | (P1 and A(CMP)) or PD | flash cap tops to VCM |
| fbot | P1D and A(CMP) | flash cap bottoms to X2P and X2N |
| ftap | P2 or not A(CMP) | flash cap bottoms to their ladder taps |
| fck | P2D and B(CMP) | StrongARM clock, single line |

## 4. Cell ports

The ports of each cell are listed in order.

| Cell | Ports |
|---|---|
| tg | a b g gb vdda vssa (parameters wn, wp) |
| ota1, ota2 | inp inn outp outn cmc ib vdda vssa pd |
| cmfb_sc | outp outn cmc vcm vbc p1 p1b p2 p2b pd vdda vssa |
| int1 | vdda vssa vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b dacs dacs_b rst rst_b |
| int2 | vdda vssa x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b dp2_0 dp2_0_b … dp2_6 dp2_6_b dn2_0 dn2_0_b … dn2_6 dn2_6_b rst rst_b |
| sacmp | inp inn ck q qb vdda vssa |
| ladder | top bot en tap4 … tap16 |
| flash | x2p x2n vref vcm vdda vssa pd therm_6 … therm_0 ftop ftop_b fbot fbot_b ftap ftap_b fck |
| bias | vdda vssa pd ib1 ib2 vbc |
| vcm | vref vssa en vcm |
| phasegen | clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda vssa |
| swdrv | vdda vssa p1 p1b p1d p1db p2 p2b p2d p2db pd rst_int selp seln s2 i2 cmp d2_6 … d2_0, then the gate lines in the order of section 3 (each line then its _b, d2 lines from 0 to 6, fck last) |

EN is the complement of PD, made once in adc_core. It drives the phase generator and the NMOS cuts
of the ladder and the VCM divider at their VSSA ends.

IB1 and IB2 are currents that the bias block sinks from a diode-connected PMOS inside each OTA: 10 µA
into ota1 and 5 µA into ota2 at typical. VBC is the gate of a diode-connected sg13_lv_pmos (w = 2 µm,
l = 1 µm, source at VDDA) that carries 2.5 µA from the bias block. It is the reference of each OTA's
common-mode loop, so the devices that the CMC node drives are scaled copies of that diode.
