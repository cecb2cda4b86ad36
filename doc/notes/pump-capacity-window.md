# Pump capacity window with boosted switches

## Seen

Every figure below comes from the pump bench on the schematic, with the B phases at 1.8 VIN. The crossings were run with the same bench in a configuration outside CI that holds the two crossing corners (ss with cap low at 0 C and VIN 0.45 V, ff with cap high at 70 C and VIN 0.5 V).

The first boosted pump had 2/0.5 um recharge nfets, 2/0.35 um transfer pfets, 60 fF boost capacitors on both gates and 2.90 pF a branch. It met every CI row, but the crossing ss with cap low gave pump_open_v_045 = 1.248 V, under the 1.30 V of the budget and the 1.26 V of the drawn core's locked row. The crossing ff with cap high gave pump_capacity_ua_050 = 2.094 uA.

| Attempt | ss, cap low: pump_open_v_045 | ff, cap high: pump_capacity_ua_050 | slow_cold: pump_capacity_ua_050 | fast_hot: pump_open_v_045 |
|---|---|---|---|---|
| 2 um switches, 60 fF boosts, 2.90 pF | 1.248 V | 2.094 uA | 2.062 uA | 1.306 V |
| 4 um pfets, 150 fF pfet boosts, replica gated from GP4A and GP4B, 2.92 pF | 1.302 V | 2.093 uA | 2.094 uA | 1.309 V |
| same with 500 fF on V1 to V3 | 1.302 V | 2.104 uA | 2.095 uA | 1.310 V |
| 200 fF pfet boosts, 300 fF on V1 to V3, 2.91 pF | 1.303 V | 2.098 uA | 2.092 uA | 1.308 V |

## Cause

At ss and 0 C the transfer pfet ends its conduction with a VSG of about 0.51 V and leaves 10 to 14 mV on each flying node of stages 1 to 3, so the four stages lose about 0.05 V, 5% of the excess over VOUT that the capacitance alone would pump. The nfets settle within 2 mV and are not the limit.

The window itself is narrow. In the slow-switching limit the capacity goes as C ((N+1) VIN - VOUT), so pump_capacity at VIN 0.5 V and 1.2 V over pump_open at VIN 0.45 V and 1.3 V is 1.37 for equal capacitance, and 1.73 across the 1.265 spread of the MIM. The two rows allow 2.1/1.2 = 1.75. Any loss that falls more at ss than at ff spends that 1%.

The decoupling on the stage outputs (note "Pump stage outputs move while their switches are open") removes a loss that appears only at ff, so it raises the ff capacity by 0.5% and moves the ff crossing over its limit.

## Fix

The stage 1 to 3 pfets went to 4 um and their boost capacitors to 200 fF (coupling ratio about 0.9), which lifts the end-of-transfer VSG to 0.52 V at slow_cold and 0.55 V at ss with cap low. The flying capacitors went to 2.91 pF to centre the window. Every CI row and both crossings now hold. pump_capacity stays 0.1% below 2.1 uA at ff with cap high and 0.4% below at slow_cold, and pump_open stays 2.6 mV above 1.30 V at ss with cap low. The stage-4 pfet stays at 4 um because 6 um moved pump_open at ss with cap low by less than 1 mV in an exploration run.

The size of the flying capacitors cannot move by more than about 0.3% either way, and the extracted parasitics of the drawn core will move the window. The wire-load estimate of 20 fF on each flying node costs about 0.4% of the capacity ratio against none.

## Crossings

At the crossing ff, cap high, 70 C, VIN 0.5 V (`make crossings`, extracted pump) the capacity is
2.104 uA against the 2.1 uA limit, 0.2% over. pump_open at fast_hot with cap low has 1% to spare
(1.313 V against 1.30 V), so a smaller flying capacitor would move the miss to the other end of
the window; it is listed on signoff/pending under crossings.
