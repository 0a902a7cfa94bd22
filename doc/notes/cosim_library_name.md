# vlnggen Output Name for SystemVerilog Sources

The first `make` ran `ngspice vlnggen` in build/ with the three .sv files and stopped at the rename, because no verilated.so had been written. vlnggen names its library and object folder after the first argument that ends in .v. With only .sv arguments the name is empty, so it wrote a hidden file build/.so and a folder build/_obj_dir.

The Makefile now runs vlnggen in a folder of its own (build/cosim), empties that folder first, and moves build/cosim/.so to build/gibis_decimator.so. Emptying the folder also removes any inputs.h left by a failed build, which would otherwise stop vlnggen. A syntax error in the RTL still fails `make`, because the move finds no library.
