Sidelobes missed by the model's sweep
=====================================

The first model sweep ran the tones on a 50 kHz grid and refined only around its three highest grid points. The window's sidelobes are about 50 kHz wide, so a peak that fell between grid points could rank below three others and never be refined. At fast_hot the sweep printed 45.68 dB at 145 kHz while the model gave 45.57 dB at the 2.09 MHz sidelobe.

The bench now evaluates the model's own frequency-domain estimate (each clock's code through the fitted legs and the compression, without the loading of vin) on a 500 Hz grid, and runs the Icarus model at every sidelobe peak that the estimate finds, with the band's edges and 112 kHz. That is 84 tones at typical, fewer than before. A test checks that the search finds the 2.09 MHz sidelobe of the ideal table with 9.4 ns of lag a section, and another that the estimate follows the Icarus model within 0.1 dB where the paths do not load vin.
