# Inline Comments in Cell Netlists

## 1. Cause

ngspice treats an asterisk as a comment only at the start of a line. The first gibis_clockgen carried size reasons after an asterisk at the end of device lines, and signoff stopped with "the schematic of gibis_clockgen has no .subckt delay, which gibis_clockgen uses", because the last word of the comment was taken as the name of the subcircuit.

## 2. Fix

Size reasons at the end of a device line start with a dollar sign and a space, which ngspice reads as an inline comment. The same form is used in every cell netlist in circuits/.
