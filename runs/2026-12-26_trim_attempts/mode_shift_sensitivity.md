# Where the mode shift comes from, on the repaired buffer

Operating points of the whole reference at tt, extracted buffer (the cells
of the CI run at c514651), fast mode then low power, with 1 mV in series
with one device's gate at a time (a threshold step of 1 mV on that device
alone). Decks in build/ex/sens, not kept.

| device stepped | vref fast (V) | vref low power (V) | mode shift (uV) | change per mV (uV) |
|---|---|---|---|---|
| none | 0.999583 | 0.999580 | 3.2 | |
| MN3A (sink) | 0.999109 | 0.998632 | 477.1 | 474 |
| MP7A (mirror) | 0.999147 | 0.998699 | 448.0 | 445 |
| MP1A (pair) | 0.998583 | 0.998568 | 15.7 | 12.5 |
| MN5A (fold cascode) | 0.999582 | 0.999579 | 3.2 | 0.0 |
| MP8A (mirror cascode) | 0.999582 | 0.999580 | 2.9 | -0.3 |

A sink's or a mirror device's offset reaches vref about twice as strongly
in low power as in fast mode (gm3/gm1 and gm7/gm1 double when the currents
fall ninefold), so the mode shift carries about half of each one's offset,
and the two share it almost equally. Halving the shift's spread by area
alone needs the sinks and the mirror four times larger: the sinks' gate
area sets the bias line's speed at a mode change (switch_fast is 57.6 ns
at ss_hot against 60 ns), and the mirror's sets its pole. This is why the
DAC's sizing left the window's tail in place.
