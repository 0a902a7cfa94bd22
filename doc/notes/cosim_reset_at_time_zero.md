# Integrator Reset Missing at Time Zero in Verilator

The first smoke run held rst_n low from time zero, and intrst stayed low until the first dclk edge at 100 ns instead of being high from the start. Verilator starts every register at zero and sees no falling edge on rst_n when it is already low at the first evaluation, so the asynchronous reset of reset_pending did not act until the clock edge ran the reset branch. In the converter this would leave the integrators unreset for the first cycle of the power-up reset.

The sequencer now drives intrst as reset_pending OR NOT rst_n, and valid as result_ready AND rst_n. In the rerun intrst rose about 1.5 ns after time zero (the first d_cosim evaluation plus its delay), and the smoke tests pass. code and count still start from the zero state of Verilator, which is their reset value.
