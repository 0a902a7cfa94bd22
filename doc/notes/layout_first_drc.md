# First DRC Errors of the Drawn First Integrator

## 1. Cause

The first GDS gave four kinds of error in `signoff run signoff/int1.toml --only drc`, both in the kit's KLayout deck and in Magic's full rules.

- li.5 and li.6 on the 0.42 um NMOS switches of the CMFB. Their li1 strips were cut 0.05 um inside the diffusion like those of the 10 um fingers, which leaves 0.07 um of li1 beyond the contact and 0.054 um2 of area.
- ct.4 and licon.1 at the right end of every tap strip, where the last contact stood 0.02 um outside the li1 rail.
- via2.4 on the two met2 columns of cmfb at the lane below the PMOS switches, which ended at the via2 with no pad.

## 2. Fix

The li1 strip of a finger now ends 0.08 um beyond its last contact and is 0.23 um wide on fingers under 1 um. Tap contacts stop 0.2 um before the end of the strip. The cmfb columns get a full via stack with pads. The next run gave no error in either deck.
