# MIM top plates and Magic's met4 overlap

## Seen

The first drawing of wk_pump covered every cap_mim_m3_1 with a met4 plate 0.2 um inside the capm over a full via3 array. `signoff extract signoff/wk_pump.toml wk_pump` then found 124.9 fF between each flying node and its own phase beside the 2.91 pF device, 2.9 fF between a GN node and its B phase and 9.1 fF between a GP node and its BN phase. On the flying capacitors that is 4.3% more capacitance, where the pump's window lets them move by about 0.3%. The extraction is kept in build/layout/mim_full_plate.

## Cause

Magic applies its met4 to met3 overlap capacitance (84 aF/um2) over the capm as well, so a met4 plate over the whole capacitor is counted a second time next to the device. In silicon the capm plate, which is on the met4 net, lies between met4 and the bottom plate and screens it, so this capacitance does not exist.

## Fix

Each top plate is contacted along one edge only, by a 0.6 um met4 strip over one row of via3 at a 0.8 um pitch. On the flying capacitors the strip is 10 um long, beside the switch strap; on the others it runs along the whole edge. The extraction in build/layout/extract_wt gives 1.8 fF from a flying node to its phase, 0.9 fF on a GN node and 1.6 fF on a GP node. The wire load on a flying node also fell from 8.7 fF to 4.2 fF, since the full plate fringed to its neighbours and to the substrate.
