# Start-up Time Read at the Wrong Instant

## 1. Cause

The first startup bench took the last time at which either output common mode
was more than 20 mV from its final value anywhere in the transient. It gave
19.9 us at tt (`signoff sim signoff/gibis.toml startup --corner tt`,
schematic), which was the end of the run. The switched-capacitor CMFB and the
phase edges kick both common modes by more than 20 mV for a few nanoseconds at
every edge, so a crossing was always found in the last cycle.

## 2. Fix

The bench samples each common mode once a cycle, 2 ns before phi1 rises, and
reports the start of the last unbroken run of samples within 20 mV of the final
sample. The same run then gave 4.70 us at tt.
