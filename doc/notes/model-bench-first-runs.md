# First runs of the model bench and its fault

## Seen

- The first model bench run at tt stopped at the whole-circuit deck with "Cannot read environmental variable ROOT". The bench's own decks had $ROOT replaced, but the harness they include names $ROOT again.
- The first cut of the half_flying_capacitor patch shrank the plate but left the bottom-plate contact at the old corner. The extracted netlist then had the stage-2 capacitor on a floating net, so the bench found seven flying capacitors and stopped. That was an open capacitor, not the slip the fault stands for.
- With the fault connected, the faulted whole circuit at fast_hot was still moving 1.07 mV per ten periods at 100 us. The bench exited non-zero, so signoff judged none of its figures, although R_OUT (0.871 MOhm) was already out of its window.
- The peak bench first took points where the model's sink draws 0.1 uA from the well. At VIN 0.49 V and 1.5 uA the output was still moving 1.42 mV per ten periods after 150 us.
- The `.ci/run` of commit 5e2efbe took 2087 s. The peak bench's two points (10 minutes) ran as the last spec job, and the faults stage waited 391 s on the model bench's decks, which ran one after another.

## Fix

- ngspice now runs with ROOT set in its environment.
- The patch moves the bottom-plate contact with the plate, and the extracted netlist shows the capacitor on P2 (l = w = 26.87).
- The bench prints the block and model figures before it runs the whole circuit. A whole circuit that runs but does not settle leaves only its own two figures out, and their rows fail for want of a figure. An ngspice failure still exits non-zero. Under the fault, pump_output_resistance now fails on its figure.
- The peak bench takes points that draw at least 0.2 uA from the well, and only the best of them. The decks of the model bench that do not depend on one another run side by side. The `.ci/run` of commit a300d09 took 1669 s.
