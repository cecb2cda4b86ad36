# circuit_capacity, attempt 1: the OTA's bias from VIN

Row: circuit_capacity (1.13 uA at VIN 0.45 and 0.5 V). Worst point fast_hot, VIN 0.45 V.

Change: the OTA's 50 nA bias is drawn from VIN through a native split instead of from VOUT
(notes "IBIAS pin headroom with the bias fed from VIN" and "Early release with a 5 nA bias node").

Run: `signoff sim signoff/wattkin.toml capacity --corner fast_hot --at vdd=0.45 --samples 0`,
extracted pump core, other blocks as schematics.

Figure: 1.062 uA before, 1.113 uA after. Kept. The row is still 17 nA short.
