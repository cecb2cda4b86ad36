# circuit_capacity, attempt 2: the final PMOS wells on the rail

Row: circuit_capacity (1.13 uA at VIN 0.45 and 0.5 V). Worst point fast_hot, VIN 0.45 V.

Change: on top of attempt 1, the n-well of the clock generator's eight final PMOS fingers on the
1.2 V rail instead of VIN, which cuts their leakage at VSG = 0 from 0.83 to 0.25 uA.

Run: `signoff sim signoff/wattkin.toml capacity --corner fast_hot --at vdd=0.45 --samples 0`, and
the clock generator bench at the crossing ss with low capacitors, 0 C, VIN 0.45 V.

Figure: 1.120 uA, still 10 nA short. Not kept: the body effect weakens the final PMOS at ss, P1
sags to 0.396 V (89% of VIN) while B1 is up, against 0.405 V with the well on VIN, and the bench
reads the sag as the fall of P1, a boost margin of -398 ns.
