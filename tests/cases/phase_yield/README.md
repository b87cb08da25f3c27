# Phase-yield test inputs

| file | content |
|---|---|
| slow_cold_sample.log | ngspice's log of one phase_yield sample at slow_cold on the extracted core: both modes, 16 codes each |
| samples/slow_cold_sample_N/command.log | the bench's printed figures for three samples, written by hand; sample 10 lies over 4 deg in power saving |
| samples/tt_sample_1/command.log | a sample at another corner that lacks most figures |
