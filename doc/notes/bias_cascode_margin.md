# NMOS Cascode Margin at ss_hot

## 1. Cause

After the tail of both OTAs was lengthened to 2 um, the op bench at ss_hot gave a margin of 40 mV, with the NMOS cascode of OTA1 (XM3 and XM4) at the low output as the worst device. The input pair drain voltage is a resistor drop, and at ss_hot the sheet resistance is about 17 % high, which raised the drain node toward the lowest output.

## 2. Fix

The resistor that sets vcn was shortened from 190 um to 180 um. The cascode margin at ss_hot rose to 72 mV, and the smallest input pair margin, at ff_hot with vicm = 0.8 V, fell from 121 mV to 94 mV.

XRX was later removed, together with the other resistor drops of the bias, when the corner crossings showed that no single length holds both resistor corners (see the note on bias lines that did not track the transistors).
