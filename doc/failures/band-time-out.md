# Band bench past its time-out

## Symptom
In the `.ci/run` before commit 48ef44c and in a `signoff run` of commit e46720c, the band bench at tt gave no value: ngspice had not finished after 60 minutes (30 minutes doubled by `patience = 2`).

## Cause
With ACQUIRE every window opens at 8.75 ms, so the band bench simulates 108.8 ms for one whole period of its 10 Hz tone, and the loop adds its devices to every time point. While the other benches share the 8 cores, the run takes well over an hour. A run of its own beside six other simulations took 75 minutes (`build/me/band`, 39.917 dB at 10 Hz and 39.974 dB at 150 Hz).

## Fix
The band bench has a time-out of 50 minutes, doubled to 100. In the `.ci/run` of commit 48ef44c it finished inside it. The chopping transients are no faster, so `.ci/run` takes 106 minutes (`transient_speed` in `signoff/pending`).
