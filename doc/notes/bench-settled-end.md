# Runs that end once settled

**Seen.** The slow cell ramp adds three whole-circuit runs of 450 to 560 us at every corner, and its
planted fault three more, against a CI budget that the load bench already fills to about half. A
fixed end also did not suit the load step at fast_hot, VIN 0.45 V, where the loop swings slowly
after the step and the 200 us bench ends while the output still moves. The first cut of a shared
end, which let a run stop once three groups of ten periods of VOUT agreed within 0.5 mV, stopped
that load run at 235 us on the crest of the swing (1.2042 V, with GATE still rising 3 mV per 10 us)
and gave 4.19 mV/uA where the run to 300 us gives 1.50 mV/uA.

**Cause.** At the crest of a slow swing VOUT is flat for tens of microseconds while the loop is
still moving. The sink's gate is not flat there.

**Fix.** benches/settle.spice, included in the .control block of the function, startup, ramp and
load decks, runs the transient on in 10 us pieces after a first check and ends it once three
groups of ten periods agree within 0.5 mV on VOUT, half of what the measurement allows, and within
1 mV on GATE, or at the deck's last time. The decks write the time they ended at into their
schedule, and the measurement judges drift over the last twenty periods as before. A piece that
adds no time ends the loop, so a run that fails stops there and its measurement fails on the
missing window. Most load and function runs still end within 15 us of their former fixed ends,
because the loop's slow tail settles only near them. The load step at fast_hot, VIN 0.45 V runs to
300 us and settles inside its rows; the runs of a generator that never starts (the stretch case at
VIN 0.40 V at slow_cold and fast_hot, and the planted fault window_without_turn on the ramp at
slow_cold) end at their first check. The reference step keeps its fixed end, because its
overshoot is taken against a final value only a few mV from the start.
