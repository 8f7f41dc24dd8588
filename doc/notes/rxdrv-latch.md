# A receive bank bit held itself on at ss and 85 C

## What failed
The first whole sign-off run (2026-12-23, schematic) gave 6.71 dB of receive
loss at ss_hot at the calibrated code, and the 27 GHz loss was the same at every code (4.39 to
4.45 dB). The bank did not follow the code. The analog current during the
calibration was 399 uA against 204 uA at tt.

## Cause
In rxdrv, each bank bit's complement (the node that feeds the bank's drain
pull-up resistors) was also the first stage of the chain that drives the
switch gates. With a bit off, its pull-ups (about 4 kohm for two cells) ran
into switches that were still on, and the minimum first-stage PMOS could not
hold the node high at 1.08 V and 85 C. The node sat at 0.49 V, the second
stage drove the gates high, the switches stayed on, and the load stayed: a
stable wrong state. At tt the PMOS was just strong enough.

## Fix
The complements now come from inverters of their own (2 um / 1 um), so the
gate chain's first stage carries no resistive load. An .sp of the receive
state at ss with 85 C and 1.08 V, run outside signoff, then shows the bank
stepping the response again (worst loss 3.24 to 6.67 dB from code 0 to 7),
and the next whole sign-off run gave 3.26 dB at ss_hot at the calibrated
code.
