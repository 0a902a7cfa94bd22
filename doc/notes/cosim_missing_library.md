# Missing Cosimulation Library Does Not Fail ngspice

A copy of the smoke deck that pointed d_cosim at a path with no library ran to the end and exited with status 0. ngspice printed "Cannot open shared library" and "d_cosim failed to load simulation binary", and then held every output of the instance at logic 0 for the whole transient.

The smoke test therefore asserts that build/gibis_decimator.so exists before it runs ngspice, and fails if either message is in the log. scripts/conversions.py raises an error when a file holds no whole conversion, which is what a deck with an unloaded library writes, because valid never rises. A bench that reads conversions with it fails in the same way.
