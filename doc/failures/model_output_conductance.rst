Output conductance counted with the input's share
=================================================

The first characterisation of the model took the ladder's output conductance at each code from the admittance at vg with vin on its 100 kohm source. Driving vg then also moved vin, by 0.66 times vg at code 255, and that movement is already carried by the model's input conductance. The output conductance came out at 6.24 uS at code 255 instead of 12.8 uS, so the compression of the current at vg had the wrong shape over the window. At typical the model gave 46.68 dB at 100 kHz against 49.21 dB from the transistors, 2.53 dB apart against the agreement row's 3 dB.

The output conductance is now measured a second time at each code with the source altered to 1 mohm, so that vin stays put, and the source is restored before the other runs. The model then gives 49.25 dB at 100 kHz against the transistors' 49.21 dB (agreement bench at typical, extracted ladder, schematic blocks), and the worst point of the band moved from 45.21 to 45.17 dB at 2.09 MHz. A test checks that only the output conductance runs hold vin. The section on agreement at 100 kHz in the note on the virtual ground and the stopband gives the terms one by one.
