# Start-up Compared With the Common Mode's Own Final Value

## 1. Cause

The startup bench compared each output common mode with its own sample at
19.85 us. A common mode that stuck or drifted by less than 20 mV from vcmo
still passed, and every conversion bench releases rst_n on the strength of
the startup row.

## 2. Fix

The bench now takes each output common mode less vcmo, sampled once a cycle
2 ns before phi1 rises, and settle_us is the start of the last unbroken run of
samples within 5 mV of vcmo on both OTAs. A run that ends outside the window
prints no figure, so the row fails. The window covers the static offset of
OTA1's common mode (2.2 mV to 2.5 mV above vcmo at tt). The bench gave
4.70 us at tt and 5.31 us at ss_hot (`signoff sim signoff/gibis.toml
startup --corner NAME`, gibis_int1 extracted).
