eisfir datasheet
================

eisfir samples a divided supply rail at 100 kS/s through two time-interleaved filtering-by-aliasing paths on IHP SG13G2. Each path integrates the rail's current through an 8-bit R-2R rppd ladder into a two-stage Miller integrator for 20 us, with the ladder code stepping every 5 MHz clock through a 100-entry window table, so the held charge is the input weighted by the window. Path B runs 10 us behind path A, so the windows overlap by half and a sample leaves every 10 us. Each integrator has two 21 pF cap_cmim banks in ping-pong, one integrating while the other is read passively into the ADC's 1 pF and reset.

The ladder's legs steer either to the integrator's virtual ground (vg) or to a dump node at vcm. The input resistance is therefore 100 kohm at every code, the two paths load the source as a fixed 50 kohm, and the steering switches carry no signal.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin
     - in
     - analog
     - divided rail, vcm +/- 0.125 V EMF behind the divider's 100 kohm
   * - vcm
     - in
     - analog
     - common mode, 0.6 V
   * - out
     - out
     - analog
     - held sample into the ADC's 1 pF, reset to vcm before every read
   * - clk
     - in
     - vddd
     - 5 MHz
   * - rst_n
     - in
     - vddd
     - reset, active low, synchronised inside
   * - en
     - in
     - vddd
     - 0 keeps the analog blocks powered down, synchronised inside
   * - cont
     - in
     - vddd
     - 1 samples continuously, 0 runs the wake schedule (a burst of 16 samples every 1 ms)
   * - sample
     - out
     - vddd
     - high in the strobe clock, the ADC samples on its falling edge
   * - sample_id[1:0]
     - out
     - vddd
     - path (bit 1) and bank (bit 0) of the sample on out
   * - awake
     - out
     - vddd
     - analog blocks powered
   * - vdda, vssa
     - supply
     -
     - 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     -
     - sequencer, within 50 mV of vdda

Operation
---------

The frame is 200 clocks (40 us) and carries four samples. In clock n of the frame path A's code is table[n mod 100] and path B's is table[(n + 50) mod 100]. Path A swaps banks at n = 0 and 100 and path B at n = 50 and 150, where table[0] = 0 keeps the ladder current off. One clock after a swap out is reset to vcm, the finished bank is read for four clocks (oa plate to vcm, vg plate to out), the strobe is high in the third of these, and the bank is then reset for four clocks. At a swap the finishing bank's vg switch opens before its oa switch, so the held charge is set by a switch at vcm and its injection is an offset. Break-before-make is made inside the bank across both banks of a path and inside the core between the out reset and every read.

With en low the sequencer holds pd and every analog branch is open. When en rises the macro spends 50 clocks in WAKE, resetting all four banks and out with every integrator open for four clocks and then holding each integrator on its zero-charge bank 1. The first frame's strobes at n = 4 and 54 carry no whole window and are suppressed, so the first valid sample is path A's at n = 104.

Wake schedule
-------------

The sequencer (``rtl/eisfir_seq.sv``) has four states. en and cont each pass through a two-flop synchroniser, rst_n is released through one, and every output is a flip-flop output.

.. list-table::
   :header-rows: 1

   * - State
     - pd, awake
     - Lasts
     - Leaves for
   * - OFF
     - 1, 0
     - while en is low, and after reset
     - WAKE when en is high
   * - WAKE
     - 0, 1
     - 50 clocks
     - RUN
   * - RUN
     - 0, 1
     - frames of 200 clocks
     - SLEEP with cont = 0, once 16 valid strobes have been counted and the bank read last has been reset
   * - SLEEP
     - 1, 0
     - until 5000 clocks after the start of the last WAKE
     - WAKE

With cont = 1 the macro stays in RUN. With cont = 0 each wake delivers a burst of 16 samples and the macro then sleeps, so a wake starts every 1 ms. In the recorded schedule (``eisfir.vectors`` with cont = 0, enable rising at 0.5 us) pd falls 0.8 us after en, the 16 strobes fall from 32.1 to 182.1 us, pd rises at 183.3 us and falls again at 1001.3 us, so the analog blocks are powered for 182 us of every 1,000 us. The strobe count compares with at least 16, and a count that reaches 16 in RUN with cont = 1 ends the run at the next bank reset after cont falls. The period restarts with every wake from OFF and otherwise runs on, so a run that cont = 1 has held past a period sleeps until the next point of the same 1 ms grid.

en low or rst_n asserted leads from any state through OFF, and the next WAKE resets every bank again. When enable falls in a strobe clock, RUN lasts one more clock, so the read and sample_id outlast the strobe's falling edge, where the ADC samples. rst_n is asynchronous and ends a read at once.

Integration notes
-----------------

vcm must come from a low-impedance reference. Every out reset, read and bank reset draws its charge from vcm, and the benches drive it from 0.6 V through 100 ohm with 10 nF, which the figures in this datasheet assume. A reference of 1 kohm and 100 nF settles over 100 us and left the first sample 0.25% low (design review, finding 16). The reference should rise with vdda, as the benches' does, because vcm held up while vdda is off forward-biases PMOS drains against unpowered wells. en should rise only once vcm has settled, at least 10 us (ten time constants of the 100 ohm and 10 nF reference) after vdda reaches its range. The wake resets bank 0 of each path to the vcm of that moment, so an earlier en leaves the first sample of each path in the first wake after power-up outside the 0.5% bound at -80% of full scale at fast_hot, and that wake-up then exceeds 40 us. At -80% the bound is about half as wide as at +80%, because the offset (DC accuracy) is positive, while the first window's error is about the same at either sign.

That case was seen in four whole-macro runs at fast_hot made outside the benches (their deck is not kept in the project): schematic blocks with the extracted ladder, the sequencer's outputs replayed clock for clock, cont = 1, a DC source EMF of vcm - 0.1 V (-80% of full scale) behind the divider's 100 kohm, 1 pF on out, vdda, vddd and the reference rising in 200 ns and vcm following through 100 ohm with 10 nF. Each bank's first sample was compared with that bank's later read, against 0.5% of the later read's distance from vcm (0.456 mV).

.. list-table::
   :header-rows: 1

   * - rst_n and en rise at
     - path A, first sample's error
     - path B, first sample's error
     - wake-up
   * - 0.2 us and 0.2 us, as vdda reaches its value
     - 0.512 mV, 112% of the bound
     - 0.573 mV, 126%
     - 51.9 us, over the 40 us limit
   * - 0.4 us and 0.6 us, about the benches' 0.35 and 0.55 us
     - 0.408 mV, 89%
     - 0.469 mV, 103%
     - 51.7 us, over the 40 us limit (path A's first sample is within at 31.7 us, path B's is not)
   * - 1.0 us and 2.0 us
     - 0.078 mV, 17%
     - 0.140 mV, 31%
     - 31.5 us
   * - 10 us and 10 us
     - 0.065 mV, 14%
     - 0.001 mV, 0%
     - 31.9 us

The benches raise rst_n and en at 0.35 and 0.55 us (function and wakeup, sequencer live) or at 0.3 and 0.5 us (the recorded vectors), before vcm has settled, and the wakeup bench meets its row at every corner because its first wake is at +80% of full scale. The runs above were made at fast_hot only. No bench checks the condition on en.

vddd and vdda should come from the same regulator and stay within 50 mV of each other. With vddd 60 mV below vdda a function run at typical lost 0.19 dB and its supply power moved by 1 nW (Recorded runs).

The ADC samples out on the falling edge of sample. sample_id is valid from the start of the read, two clocks before sample rises, and holds until the next read begins. out is reset to vcm one clock before each read and the read lasts one clock past the strobe, so the sampling edge never meets a read's end. When en falls in a strobe clock, the read is held one more clock before OFF. rst_n is asynchronous, so a sample in whose strobe clock rst_n is asserted must be discarded.

In OFF and SLEEP pd opens every branch between vdda and vssa and awake is low, and the macro draws its power-down current. With cont = 0 a wake starts every 1 ms, and the 16 strobes of a burst fall 30.8 to 180.8 us after pd falls (recorded schedule above). awake tells the system when the analog blocks draw current. The first sample of each path in a burst carries the first-window error described under DC accuracy.

Performance
-----------

The figures are from the clean-clone CI run of commit c9df7f9 on this machine (started 08:11 UTC on 2026-12-21, ``signoff run signoff/eisfir.toml`` and ``signoff run signoff/ladder.toml`` side by side, their ``spec/table.md`` and ``spec/values.csv``), at the corners of the specification (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, res and cap bcs; fast_hot: ff, 1.32 V, 85 C, res and cap wcs). Both runs ended in SIGNOFF PASS, and CI exited with 0. In every whole-macro bench the ladder is the extracted netlist of its drawn layout, and the bias, amplifiers, banks, switches and core logic are the schematic with the kit's devices, junction areas and estimated wire loads. The model rows come from the real-number model, whose parameters the model bench takes from block runs of the same netlists at the same corner and seed. The logic and flow rows are in the Sequencer section below.

This run has the finished sequencer, with the burst schedule, the strobe hold and the cont synchroniser. Under the stimuli of every whole-macro bench (cont = 1, and en falling 14 clocks after a strobe in the wakeup bench) its outputs are the same clock for clock as those of the sequencer before, as compared while it was changed (``tests/test_sequencer_vectors.py`` now holds the digests of the recorded vectors and of the live benches' traces), and every figure of the whole-macro benches came out the same to the last printed digit as in the clean-clone run of commit ac6b075, the run before the sequencer was finished, and as in the run of commit 086e531 between them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - function: SNDR of 10 kHz at 80% of full scale, 20 samples (dB)
     - 40 min
     - 57.60
     - 58.54
     - 58.59
   * - function from the third sample on (dB)
     -
     - 76.51
     - 74.09
     - 72.85
   * - stopband: worst of 100 kHz, 300 kHz and 1.5 MHz below 10 kHz (dB)
     - 35 min
     - 48.97
     - 49.28
     - 48.77
   * - wakeup: en to the first sample within 0.5% (us)
     - 40 max
     - 31.75
     - 31.75
     - 31.75
   * - wakeup: path A's bank 0, first sample's error as a share of the 0.5% bound, first wake (+80%) and second wake (-80%)
     -
     - 0.586, 0.095
     - 0.554, 0.036
     - 0.393, 0.302
   * - agreement: model less transistors at 100 kHz, magnitude (dB)
     - 3 max
     - 0.04
     -
     -
   * - image: worst of 6 mismatch samples (dB)
     - 35 min
     - 59.81
     -
     -
   * - active power (uW)
     - 40 max
     - 23.60
     -
     -
   * - power-down current at 85 C (nA)
     - 200 max
     - 70.0
     -
     -
   * - stopband_model: worst of 16 mismatch samples, 100 kHz to 4.5 MHz (dB)
     - 40 min
     - 45.12
     - 44.96
     - 44.67
   * - stopband_model_stretch, the same figure (dB)
     - 45 (stretch)
     - 45.12
     - 44.96
     - 44.67
   * - model_nominal: the model without mismatch (dB)
     - 40 min
     - 45.17
     - 45.49
     - 44.70

The model rows' figures are the worst of the 16 samples. Every sample met the 40 dB row (45.12 to 45.20 dB at typical, 44.96 to 45.79 dB at slow_cold and 44.67 to 44.73 dB at fast_hot), and the 45 dB stretch is missed at slow_cold and fast_hot, as the architecture's stopband budget expects with the measured lag of the ladder's low legs. The worst point of the model lies at the 2.09 MHz sidelobe at typical and fast_hot and at 143 kHz at slow_cold.

The function runs give a gain of 1.508, 1.717 and 1.330 from source EMF to out at typical, slow_cold and fast_hot. Their SNDR is set by the first sample of each path after the wake, which errs by -0.44 mV (path A) and -0.30 mV (path B) at typical. From the third sample on the typical record gives 76.5 dB, with HD2 at -78 dB and HD3 at -94 dB. The design note on the first window after a wake (``doc/first_window_after_wake.rst``) traces the error to bank 0 being reset while the bench's vcm is still rising after the supply, and to path A's first swap lacking the code edge that every later swap has. A mend in the wake sequence brought the typical function run to 75.29 dB, but its recorded vectors stopped two replayed benches in the solver, so it is not in the sequencer and stays in ``signoff/pending``. In the wakeup bench the first sample of the first wake after power-up, path A's bank 0 at +80% of full scale, uses up to 59% of the 0.5% bound for the same reason, against at most 30% for the first sample of the second wake, again path A's bank 0, at -80% (design review, finding 45). With the benches' power-up timing, path B's first sample in a first wake at -80% of full scale lies at the 0.5% bound at fast_hot, which is why en should rise only once vcm has settled (Integration notes).

The agreement bench runs its own transistor run at typical (152.4 us, zero input on path A's first three windows, then 10 kHz and 100 kHz in sine and cosine phase) and the model characterised at typical. It gives 49.21 dB from the transistors and 49.25 dB from the model at 100 kHz. The section on agreement at 100 kHz in the note on the virtual ground and the stopband (``doc/stopband_mechanism.rst``) sizes each term of the model against the transistors.

Stopband per tone, each from one window in sine and cosine phase less that bank's zero-input sample, against a full-scale 10 kHz tone:

.. list-table::
   :header-rows: 1

   * - Tone
     - typical
     - slow_cold
     - fast_hot
   * - 100 kHz (dB)
     - 48.97
     - 49.28
     - 48.77
   * - 300 kHz (dB)
     - 59.12
     - 59.96
     - 60.14
   * - 1.5 MHz (dB)
     - 51.40
     - 54.88
     - 50.30

The stopband bench plays zero input on path A's first three windows and the tones from its fourth, sine on bank 1 and cosine on bank 0. Bank 1's reference is path A's second window and bank 0's its third, both after a code edge, because the first window after the wake errs as described above.

The wake-up record below is the wakeup run at typical: en, out with each sample held at the strobe's fall, and sample and sample_id. The first valid strobe falls 31.75 us after en in the first wake and 31.55 us after it in the second. The wakeup deck saves neither awake nor pd.

.. image:: wakeup.png

DC accuracy
-----------

Gain and offset are untrimmed. The tables below are printed by ``python3 -m eisfir.accuracy`` from the sign-off run named under Performance. The gain of each bank is the last sample of that bank in the wakeup run's two wakes, at +80% and -80% of full scale, so it is the DC gain. The offset at the corners is the stopband run's zero-input sample of each bank, relative to vcm at the strobe. The mismatch columns come from the image run's six samples at typical, whose offset is the midpoint of their +80% and -80% frames. The wakeup and image records hold no vcm, so 0.6 V is taken for it there. All are transistor figures, schematic blocks with the extracted ladder.

.. list-table::
   :header-rows: 1

   * - Gain, source EMF to out (V/V)
     - typical
     - slow_cold
     - fast_hot
     - typical, 6 mismatch samples
   * - path A, bank 0
     - 1.5570
     - 1.7724
     - 1.3728
     - 1.5521 to 1.5562
   * - path A, bank 1
     - 1.5572
     - 1.7725
     - 1.3733
     - 1.5551 to 1.5588
   * - path B, bank 0
     - 1.5549
     - 1.7703
     - 1.3708
     - 1.5531 to 1.5557
   * - path B, bank 1
     - 1.5569
     - 1.7723
     - 1.3729
     - 1.5555 to 1.5582
   * - every bank, 10 kHz tone (function)
     - 1.5084
     - 1.7171
     - 1.3301
     -

.. list-table::
   :header-rows: 1

   * - Offset at out, zero input (mV)
     - typical
     - slow_cold
     - fast_hot
     - typical, midpoint of +/-80%
     - typical, 6 mismatch samples, midpoint
   * - path A, bank 0
     - 38.10
     - 23.92
     - 46.29
     - 38.23
     - 28.81 to 58.57
   * - path A, bank 1
     - 38.10
     - 23.92
     - 46.29
     - 38.26
     - 29.06 to 58.87
   * - path B, bank 0
     - 37.62
     - 23.44
     - 45.81
     - 38.03
     - 27.93 to 51.00
   * - path B, bank 1
     - 38.10
     - 23.92
     - 46.29
     - 38.23
     - 28.15 to 51.21
   * - path A, bank 1, as source EMF over its gain
     - 24.47
     - 13.49
     - 33.71
     -
     -

The DC gain lies 3.2% above the function run's gain at 10 kHz, by the window's own droop at 10 kHz. The four banks' gains agree within 0.15% at each corner and within 0.3% over the mismatch samples, and the gain follows 1/((2 Rs + R) C) of the rppd and cap_cmim corners, from 1.373 at fast_hot to 1.772 at slow_cold.

At zero input every held sample sits above vcm. The offset comes from the ladder's steering gates. Every code change moves their channel and overlap charge, and a leg's share of it reaches vg while the leg is steered to vg and the dump node while it is steered away, so the switching is rectified into charge of one sign, about 0.98 pC a window at typical and none in clocks where the code holds. It does not follow the input, and the four banks of a nominal run agree within 3 uV once past the first window after a wake. It is 19% of the +/- 0.2 V output range at typical and moves with the MOS corner and temperature, from 23.9 mV at slow_cold to 46.3 mV at fast_hot, which is 24.5, 13.5 and 33.7 mV of source EMF at the DC gain. The convergence run below puts it 2.4% higher at reltol 1e-5 than at the sign-off tolerance. Over the six mismatch samples it spreads from 28 to 59 mV at out, with both banks of a path within 0.3 mV of each other and the paths apart, as an amplifier's offset acting through the ladder's output conductance would move it (see Mismatch). The image runs draw their own mismatch, so their samples are not the amplifier bench's seeds. Smaller steering gates, gate edges shaped so that the NMOS and PMOS charges cancel, or a code order that steers each leg's charge both ways are the levers for a later revision.

The first window of each path after a wake errs further (design note on the first window after a wake, ``doc/first_window_after_wake.rst``). In the first wake after power-up, while the bench's vcm still rises with the supply, the first samples of path A and path B lie 0.44 and 0.30 mV below the later ones at typical, 0.3% of the amplitude at 80% of full scale. Path B's first window is bank 0's zero-input sample in the stopband run, hence its lower offset in the table. A later wake finds vcm settled, and only path A's missing code edge, 0.06 to 0.10 mV, remains. en raised once vcm has settled, as the Integration notes ask, makes the first wake after power-up such a later wake, as the run there with en at 10 us shows. With cont = 0 every burst starts with a wake, so in each burst of 16 the first sample of each path carries this error, and the mean of a burst moves by 0.05 mV at most after power-up and by under 0.01 mV in later bursts. A user who needs the last 0.1% drops the first two samples of a burst.

Noise
-----

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise figures are an estimate, and no transient row includes device noise. ``make noise`` runs ``benches/noise.sp`` at the three corners and ``eisfir/noise.py`` on each run. The deck holds one path's integrator loop as in the macro (extracted ladder, amplifier, bank with bank 0 integrating, bias and the bench's common mode), with the divider's 100 kohm and the other path's ladder at vin, and a 1 MH inductor that holds the integrator's DC point. At each distinct code of the window table a .noise run gives the noise at the bank's plates, referred to a current into vg, and an AC run gives the signal current per volt of source EMF. ngspice refuses .noise under KLU, so the deck selects the sparse solver.

The held charge's noise is the sum over the window's 100 clocks of each clock's noise amplitude at that clock's code, which is the window's own transfer function applied to the noise density. It is folded at each path's 50 kS/s, and the two paths' noise is taken as independent in the 100 kS/s stream. The kT/C noise of the bank's reset and swap, of the out reset and of the read into the ADC's 1 pF is added as white noise. The total is referred to the source EMF through the same deck's gain and compared with a full-scale sine (0.125 V peak).

.. list-table::
   :header-rows: 1

   * - Figure (``make noise``, estimate, schematic blocks with the extracted ladder)
     - typical
     - slow_cold
     - fast_hot
   * - one held sample at out, rms (uV)
     - 288.6
     - 315.1
     - 259.6
   * - input-referred noise from 1 Hz to 10 kHz, rms (uV)
     - 119.4
     - 114.9
     - 121.1
   * - SNR against a full-scale sine, 1 Hz to 10 kHz (dB)
     - 57.4
     - 57.7
     - 57.3

The amplifier's 1/f noise sets the figure (115.9 uV of the 119.4 uV at typical). It reaches vg as a current through the ladder's output conductance, as the amplifier's offset does, and the window passes it as it passes DC. The ladder gives 21.4 uV, the read into the ADC's load 16.5 uV and the divider's 100 kohm 5.9 uV. From 10 Hz rather than 1 Hz the typical figure is 104.2 uV (58.6 dB). The kit's rppd units make thermal noise in these runs: one unit alone gives the 40.71 nV/rtHz of an ideal 100 kohm at 27 C, and the units carry 99.6% of the ladder's noise current. The block shares are taken at code 128, and the deck's gain (1.585 at typical) lies 1.9% above that of the image runs, for a reason not traced, which moves the SNR by about 0.17 dB. The estimate was run once, beside other runs on this machine, in 3 minutes of wall time on two cores.

Supply current of the wake schedule
-----------------------------------

The average supply current with cont = 0 is computed, not simulated as one record. The analog blocks are powered for 182 us of each 1,000 us period (the recorded schedule under Wake schedule), at the power bench's 23.60 uW at typical, 19.67 uA from 1.2 V, which is measured over a frame in RUN and is taken for WAKE's 50 clocks too. For the other 818 us the macro draws the power-down current, 70.0 nA at 85 C. The average is 19.67 uA x 0.182 + 0.070 uA x 0.818 = 3.64 uA, or 4.37 uW, at typical with the power-down current of 85 C. The active share sets it, and the power-down current adds 1.6%.

Block figures
-------------

The figures below are from the same CI run, on the schematic of each block except the ladder, which is its extracted netlist (``signoff run signoff/ladder.toml``). The integrator loop carries the extracted ladder and the present switch. Targets are the blocks' own. In CI the rows ota_gbw, bootsw_ron and bank_droop hold the GBW, on-resistance and droop targets.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Target
     - typical
     - slow_cold
     - fast_hot
   * - eisfir_ota
     - DC gain (dB)
     - 60
     - 64.9
     - 63.6
     - 66.4
   * - eisfir_ota
     - GBW into 1.2 pF (MHz)
     - 6
     - 10.6
     - 9.48
     - 11.9
   * - eisfir_ota
     - supply current (uA)
     - 8
     - 7.53
     - 5.77
     - 8.96
   * - integrator loop
     - phase margin, worst over codes and levels (deg)
     - 60
     - 69.9
     - 60.2
     - 70.2
   * - integrator loop
     - unity-gain frequency, worst (MHz)
     - 6
     - 6.40
     - 6.06
     - 6.80
   * - integrator loop
     - loop gain, worst (dB)
     - 60
     - 48.4
     - 46.7
     - 50.0
   * - eisfir_bias
     - start-up, worst of en and 1 us and 1 ms ramps (us)
     - 5
     - 0.78
     - 1.38
     - 0.58
   * - eisfir_bias
     - bias current (uA)
     - 4
     - 4.11
     - 3.24
     - 4.80
   * - eisfir_bootsw
     - on resistance over vcm +/- 0.3 V (ohm)
     - 2000
     - 541
     - 1436
     - 375
   * - eisfir_bootsw
     - largest device voltage (V)
     - vdd + 0.1
     - 1.290
     - 1.238 (unmet)
     - 1.395
   * - eisfir_bootsw
     - least top plate less vdda (V)
     - 0
     - -0.483 (unmet)
     - -0.451 (unmet)
     - -0.502 (unmet)
   * - eisfir_bank
     - read ratio
     - 0.95
     - 0.9475
     - 0.9474
     - 0.9475
   * - eisfir_bank
     - hold droop in 1 us (%)
     - 0.05
     - 0.00005
     - 0
     - 0.0009
   * - eisfir_ladder, extracted
     - INL (LSB)
     - 0.5
     - 0.0086
     - 0.173
     - 0.042
   * - eisfir_ladder, extracted
     - input resistance (kohm)
     - 100
     - 100.31
     - 90.65
     - 111.39

The bootstrapped switch's largest device voltage exceeds its own target of vdd + 0.1 V at slow_cold, across the gate-discharge cascode at turn-off, and its boot capacitor's top plate falls about 0.5 V below vdda at turn-off at every corner. The PMOS wells sit on the higher of the top plate and vdda, so the fall forward-biases no junction. Both are listed in ``signoff/pending``. A redesigned switch held the top plate within 0.05 V of vdda but stopped the whole-macro runs at power-up at slow_cold, and it was withdrawn (failure note on the top plate of the bootstrapped switch).

Sequencer
---------

The sequencer is checked in Icarus around the model and taken through the kit's stock OpenROAD flow. The logic bench (``benches/logic_bench.sv``, run by ``benches/logic.py``) predicts every output of every clock from its own frame count and its own copy of the schedule's constants, with the code table from the window generator, and compares. It covers every window of both paths, the first frame's suppressed strobes, en falling in each of the 200 clocks of a frame and rising again, rst_n asserted in every state, cont moved in every state and 1 ps either side of the RUN or SLEEP decision, a whole SLEEP to WAKE cycle with its 16 strobes and 5000-clock period, and 164 held samples of the model against a DC input. The reset bench (``benches/reset.py``) starts two sequencers with every register unknown, one reset by an edge and one held in reset from time zero, and counts every output bit seen unknown after reset, through WAKE, RUN and SLEEP and after a second reset. The flow bench (``flow/run.py``) synthesises, places, builds the clock tree and routes the sequencer at the slow and fast corners, times the routed design with a 5% derate at each corner, and traces every control output to a flip-flop's Q in the synthesised and the routed netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - logic_bench: failed checks
     - 0 max
     - 0
   * - logic_checks: checks made
     - 50 min
     - 3,627
   * - logic_reset: outputs unknown after reset
     - 0 max
     - 0
   * - flow_violations: routing DRC, antenna and slew, capacitance and fanout violations
     - 0 max
     - 0
   * - flow_setup: worst setup slack, slow and fast with a 5% derate (ns)
     - 0 min
     - 158.844
   * - flow_hold: worst hold slack, slow and fast with a 5% derate (ns)
     - 0 min
     - 0.056
   * - flow_unregistered_outputs (the project's own row): control bits not driven by a flip-flop's Q
     - 0 max
     - 0

The clock is 5 MHz, and inputs and outputs have a budget of 20% of the period from the clock's mean arrival at the registers. The worst hold is at the fast corner. The die is 190 um square. With the path B offset of 49 clocks planted (fault sequencer_offset) the logic bench counted 904 failed checks in a run of the patched copy made while the sequencer was finished, and the CI run's fault check caught it.

Ladder layout
-------------

.. image:: ladder_layout.png

The ladder of one path is drawn by ``layout/eisfir_ladder.py`` (klayout.db with the kit's rppd PCell) and built into ``build/layout/eisfir_ladder.gds`` by ``make layout``. The picture is made from that GDS by ``make layout-picture``. The 25 units of 100 kohm lie in one row at 1.4 um pitch, each leg's two units mirrored about the centre with the series units between them and a dummy unit at each end, so every leg sees the same surroundings. The steering gates, their inverters and the series dummies are placed in rows above and below the array, legs alternating between the two sides. The layout note in ``doc/ladder_layout.rst`` gives the floorplan.

.. list-table::
   :header-rows: 1

   * - Figure (``signoff run signoff/ladder.toml`` in the working tree, layout as committed)
     - Value
   * - DRC errors (kit's KLayout deck)
     - 0
   * - LVS (Magic and Netgen)
     - match, 107 devices and 13 ports
   * - area
     - 35,641 um2 (131.5 um by 271.0 um)
   * - extracted wiring capacitance (``wiring_fF``)
     - 1,242.5 fF
   * - planted fault (unit 7b left out of the array)
     - caught by LVS

The transistor rows, not the resistor array, set the width (124 um against the array's 37 um). About 600 fF of the wiring capacitance sits on the floating rppd body nodes that Magic extracts and that touch no device, and vg carries 113 fF, of which 42 fF is to the dump node. The extracted ladder's linearity is in the block figures above and, over mismatch, below.

Crossed corners
---------------

Besides the three corners of sign-off, the amplifier, the integrator loop, the bias start-up and the ladder's schematic were run once at the six crossings that the specification's ranges allow (ss and ff each at the other end of supply or temperature, and the resistor and capacitor corners against the MOS corners), by ``make crossings`` outside CI. The design note on crossed corners and mismatch (``doc/crossings.rst``) has every figure. No block stopped working and no crossing missed the stability or startup row. The integrator loop's unity-gain frequency misses the amplifier's 6 MHz target at two crossings with the rppd and cap_cmim corners at wcs (4.77 MHz at ss, 1.08 V, -40 C with res and cap wcs, and 5.83 MHz at ff, 1.08 V, 85 C), because the loop bandwidth follows 1/(R C) of the channel by design. The vg compression that the target guards stays within slow_cold's there, and the miss is listed in ``signoff/pending``. The loop gain is 43.6 to 52.8 dB over the corners and crossings, lowest at ss, 1.08 V, 85 C (finding 34 of the design review). Two further amplifier attempts with a third and a half more tail and output current met 6 MHz at every case but left 47.1 and 59.7 deg at fast_hot, so the block is unchanged and the miss carries three recorded attempts. The bootstrapped switch and the bank with the present switch were run at the corners and crossings as well. The bank meets its read ratio and droop targets everywhere. The switch's on-resistance stays under 2 kohm everywhere, its top plate falls 0.41 to 0.56 V below vdda at turn-off in every case, and its stress exceeds vdd + 0.1 V at slow_cold and at the crossings ss, 1.08 V, 85 C (1.195 V) and ss, 1.08 V, -40 C with res and cap wcs (1.291 V).

Mismatch
--------

Mismatch runs use signoff's fixed seeds 1 to 6 at typical. The figures below are from the CI run above, on the schematic blocks with the extracted ladder and the present switch. Every unit of the ladder, the input pairs, the mirrors and the bias core is a separate instance, because copies made with m share one mismatch draw. The rows stability_mismatch, startup_mismatch (``signoff/eisfir.toml``) and linearity_mismatch (``signoff/ladder.toml``, extracted ladder) hold the stability, startup and linearity limits over these samples in CI, and ota_offset prints the amplifier's offset.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - amplifier offset (mV)
     - -0.741
     - -0.010
     - 1.036
     - 0.747
     - 1.195
     - -1.438
   * - loop phase margin (deg)
     - 69.4
     - 68.8
     - 69.2
     - 68.6
     - 69.0
     - 69.1
   * - start-up (us)
     - 0.748
     - 0.771
     - 0.795
     - 0.782
     - 0.787
     - 0.813
   * - ladder INL, extracted (LSB)
     - 0.300
     - 0.147
     - 0.046
     - 0.073
     - 0.075
     - 0.133

The integrator holds vg at vcm plus the amplifier's offset while the ladder's dump legs stay at vcm, so the offset drives a current through the ladder's output conductance at vg that is integrated with the signal. Each bank starts its window with no charge, so the offset becomes a fixed charge, the offset times the window's integrated output conductance. The code sequence is the same in both banks of a path, so both banks of a path carry the same offset, and the two paths differ by the difference of their amplifiers' offsets. A nodal calculation of the ideal ladder with the committed window, the 100 kohm source and the other path's 100 kohm at vin (a calculation, not a transistor run) gives about 5.3 mV of source EMF per mV of offset, of opposite sign, about -8 mV at out with the typical gain. The largest offset of the six samples would move the held sample by about 11 mV, or 5% of the +/- 0.2 V output range. The common part of the two paths' offsets is an untrimmed DC offset of the sample stream. Their difference alternates with the samples and lies at 50 kHz, outside the 10 kHz band. The stopband bench subtracts each bank's zero-input sample, so the offset does not enter its figures.

Recorded runs
-------------

Four recorded runs are make targets outside CI, on the same netlists and options as CI (extracted ladder, schematic blocks, reltol 1e-4), each comparing its samples with a reference run of the same schedule (``eisfir/compare.py``). Each was run once at typical, beside other runs on this machine. The overload, skew and vddd runs were made on the present benches, whose common mode comes from ``benches/reference.inc``. The slow-hot run was made on commit 4014b6b, whose bench reference was a piecewise-linear source with the same waveform.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
     - Result
   * - ``make recorded-overload``
     - the image bench's schedule with the input held at 150% of full scale for four windows, then stepped to -80%, against the same run at 80%
     - The four overloaded samples fall 32.9 to 33.4 mV (9.2%) short of 1.875 times the reference, so the channel compresses there. The four samples after the step lie within 0.020 mV (0.017%) of the reference, so the macro recovers within one window.
   * - ``make recorded-skew``
     - the image bench's stimulus with every other control bit 2 ns late, the odd bits in one run and the even bits in another, against the unskewed reference, and the even bits' skew once more made by moving the odd bits 2 ns early
     - With the odd bits late all nine samples moved by +0.33 to +0.45 mV, 0.22% of the swing at most in the four samples before the step, so the skew adds an offset of a few tenths of a millivolt. With the even bits late the first four samples moved by +0.35 to +0.50 mV, and the run then stopped at 71.505 us with a 1.25e-19 s timestep, 0.4 ns into the out reset's rising edge, as it had on the previous bench reference. With the odd bits early the same four samples moved by the same amounts and the run stopped at 71.503 us, 0.4 ns into the same edge. The last five samples of the even-bit skew are therefore missing.
   * - ``make recorded-vddd``
     - power and function at typical with vddd 60 mV below vdda
     - function gives 57.41 dB and a gain of 1.5082, against 57.60 dB and 1.5084 with vddd at vdda, and its supply over the power bench's window gives 23.603 uW, against 23.602 uW. The power bench itself stopped at 41.703 us with a 1.25e-19 s timestep, 0.3 ns into the rising edge of path B's bank 0 read, on both bench references.
   * - ``make recorded-slow-hot``
     - function at ss, 1.08 V and 85 C, the crossing with the least loop gain (43.6 dB)
     - 57.62 dB and a gain of 1.704, within the spread of the three corners (57.60 to 58.59 dB).

The two runs that stopped are listed in ``signoff/pending``. The stops are the solver failure described in the note on the transient tolerance and the simulation budget. They come at the same edge however the run is repeated, and an unconnected device moves them, so no waveform of the circuit shows a fault there.

Model
-----

The real-number model (``model/eisfir_model.sv``) has the ports of eisfir_core, with the source EMF, its resistance, vcm and out as reals and the control bus as logic, so the sequencer drives it in Icarus as it drives the transistors. Its equations follow the circuit:

- vin is the EMF through the 100 kohm source into both ladders' input conductances at their present codes, so the paths load each other.
- Each leg's current follows vin through that leg's own delay and first-order pole, and steering only picks where the current goes.
- The current into vg is the sum over the set bits, reduced by 1 / (1 + g_out(code) R_vg), where g_out is the ladder's output conductance at the code and R_vg the loop's resistance seen at vg.
- The current integrates on the bank that int selects, a read puts out at vcm plus the bank's charge over its capacitance seen from out, rst clears a bank and orst puts out at vcm.

The model carries no steering offset, so its zero-input samples sit at vcm. Every parameter comes from block runs that the model bench (``benches/model.py``, ``eisfir/model.py``) makes at the corner and seed that signoff sets, in one ngspice session on one netlist with .op and .ac analyses only. The netlist is the bias, two copies of ``spice/eisfir_path.spice`` with vg and oa brought out as ports (the ladder is the extracted netlist), the out node with the ADC load and the reset switch, and vin with its source. A 1 MH inductor from oa to vg gives each integrator a DC operating point and is open from 10 kHz up. An operating point of the same netlist in a first ngspice session supplies the starting values, because every operating point of the deck otherwise needs gmin stepping. That first session is repeated from its own values until its point is a DC solution, with no fallback to a transient operating point and with each hold inductor a short to within 1 mV, at most three times. In two samples a transient fallback had left the hold inductors charging, and every block run of those samples then failed to converge (failure note on the model samples whose operating points did not converge).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - typical, path A
   * - each bit's gain, delay and pole
     - AC from the EMF with that bit alone steered to vg, the current taken relative to vin, the code-0 current and the loop's own response divided out, fitted over 100 kHz to 5 MHz
     - bit 7: 5.015 uS, 0 ns, 2.6 ns; bit 4: 0.628 uS, 5.7 ns, 22.0 ns; bit 1: 0.078 uS, 11.1 ns, 38.7 ns
   * - input conductance against code
     - AC at 10 kHz, each ladder's input current through its own zero-volt source, at the table's codes
     - 9.95 uS at code 0, 9.86 uS at code 255
   * - output conductance against code, and R_vg
     - AC current into vg at 100 kHz at code 0 (R_vg), and at each code with vin held by a 1 mohm source (g_out from the change of admittance)
     - R_vg 1097 ohm, g_out 4.99 uS at code 128 and 12.83 uS at code 255
   * - each bank's capacitance and readout ratio
     - AC current into oa with the amplifiers parked, with each bank's int closed and with none
     - 21.23 pF, ratio 0.9509

The fit leaves at most 0.6% misfit from bit 2 up to bit 7 at typical, 3.9% for bit 2, 7.6% for bit 1 and 37% for bit 0, whose current departs from a delayed pole above 3 MHz for a reason not yet traced (weight 1/255 of the window). The model bench sweeps the model at every sidelobe peak of its own frequency-domain estimate from 100 kHz to 4.5 MHz (84 tones at typical, each over one window in sine and cosine phase against 10 kHz) and prints the worst rejection, its frequency and every parameter. A sample takes 65 to 85 s of CPU (about 12 s of it in Icarus) and 0.11 GB of memory at most, measured with ``signoff sim`` at the three corners on this machine under load.

The model's tests give the committed table as an ideal staircase 47.97, 61.13 and 58.04 dB at 100 kHz, 300 kHz and 1.5 MHz, and 45.06 dB at 2.09 MHz with every bit b delayed by (7 - b) times 9.4 ns. With the parameters of the extracted ladder at typical the worst point of the model is the 2.09 MHz sidelobe, as the stopband budget of the architecture expects, and not the band edge.

The plot shows the model from 100 kHz to 4.5 MHz at each corner, the nominal run and the mismatch sample of least rejection, with the transistor stopband tones of the same corner on it. The curves are ``eisfir/model.py`` run on a 10 kHz grid and at every sidelobe peak of its estimate, with the parameters that the model bench characterised in the sign-off run named under Performance, and each curve's worst point equals the rejection that the bench printed. ``make sheet-plots`` makes it, and the wake-up record below, from a run's spec folder.

.. image:: model_stopband.png

Virtual ground and the stopband at 1.5 MHz
------------------------------------------

The design note on the virtual ground and the stopband at 1.5 MHz (``doc/stopband_mechanism.rst``) gives the probe runs made by ``make probes``, on the schematic with the first bootstrapped switch and the ladder's estimated wire loads, before the ladder was drawn. In short:

- At slow_cold path A's vg jumps by +45 and -22 mV at each code change and settles to 1 mV in 60 to 69 ns, and moves by 38 to 126 mV at the closing bank swap, where the code is 0. vin kicks by up to 1.8 mV. The settling moves 0.04% of a window's charge as an offset and under 0.01% as a gain, so the model need not carry it.
- The static vg at full code, 0.46 mV, is the loop's finite bandwidth. It takes 2.0% of the window's charge as a code-dependent gain error, which the model must carry per code.
- The 6 to 8 dB lost at 1.5 MHz against the ideal staircase is the ladder's own RC lag. Each bit's current trails the next higher bit's by about 9.4 ns (10.9 ns at fast_hot), set mostly by the 35 fF on each side of the series dummies. The ladder alone gives 52.0 dB at typical and 51.0 dB at fast_hot. Switch edges (-87 dB), the vin kick (-77 dB) and the amplifier and bank (-65 dB) add little. The model must carry each bit's complex current from an AC run of the ladder as drawn.

The stopband rows above are on the extracted ladder. In a run at typical with the extracted ladder and the schematic of every other block (``signoff sim``, with the first bootstrapped switch, before its well switch, and with bank 0's zero-input reference averaged over its first and last windows), the tones gave 49.67, 61.75 and 52.73 dB at 100 kHz, 300 kHz and 1.5 MHz against 49.0, 59.0 and 52.4 dB on the schematic ladder with its estimated wire loads, so the drawn ladder's wiring adds no loss that the stopband row can see.

Simulation cost
---------------

The clean-clone CI run of commit c9df7f9 took 3,622 s (60 minutes) of wall time and 27,167 s of CPU (27,037 s user and 130 s system, the kernel's rusage of every process that ``.ci/run`` started, from ``/usr/bin/time`` around it), alone on the machine's eight cores, and ended in SIGNOFF PASS for the macro and the ladder. The run before it, of commit 086e531, with the same benches and the flow's earlier control-output check, took 3,397 s and 25,462 s, the run of commit ac6b075, without the sequencer's flow and logic benches, 3,451 s and 25,449 s, and the run of commit 21d9ea3 3,295 s and 24,416 s, so the same work moved by 7% in wall time from one run to the next. ``.ci/run`` starts the ladder's configuration on one core beside the macro's, which signoff gives every core, and signoff starts the macro's runs in the order of its rows, longest first, so the flow and logic run beside the long transistor runs and the model's 51 short runs fill the cores at the end. The earlier clean-clone runs, before the rows were reordered and without the model and agreement benches, took 4,469 to 5,380 s of wall time and 25,377 to 29,325 s of CPU on the same machine, with a whole-macro clock costing 2.1 to 2.7 s of analysis against 1.2 to 1.8 s in the run of c9df7f9. The same work costs up to a third more from one run to the next here, so the 90 minutes to which CI is held on eight cores leave about 30 minutes for a slow day. A machine of two cores would need about 12,000 s of CPU to finish within CI's 120 minutes, which no lever short of fewer rows, corners or samples reaches, so CI cannot run in time on a machine of fewer than eight cores. The specification's aim of 30 minutes is not met, and the miss is listed in ``signoff/pending``.

The clean-clone CI run of commit 859e537 (started 22:05 UTC on 2026-12-21), whose change from c9df7f9 is in documents only, ended in SIGNOFF PASS for the macro and the ladder with every figure of its ``spec/values.csv`` and every whole-macro run's time points a clock the same as in the run of c9df7f9, and took 2,233 s (37 minutes) of wall time and 16,586 s of CPU (16,501 s user and 86 s system), 39% less CPU than that run for the same work. top's steal time (st), sampled every 30 s, stayed at 0.1% or less through it; the run of c9df7f9 recorded no steal time. The analysis seconds of its function, stopband, wakeup and power runs were 52% to 59% of those in the table below, and its image samples took 408 to 436 s against 683 to 766 s.

Every whole-macro bench prints the seconds that ngspice reports for its transient (analysis_s), the same a 5 MHz clock and the time points a clock (``eisfir/runtime.py``). ngspice times the analysis by the clock on the wall, so these seconds exceed the run's CPU seconds when runs share cores. The table gives them for the CI run of commit c9df7f9. The macro holds about 620 PSP transistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Drive
     - Simulated time (us)
     - typical: analysis s, s a clock, points a clock
     - slow_cold
     - fast_hot
   * - function
     - live
     - 224
     - 1879, 1.68, 88.0
     - 1847, 1.65, 86.4
     - 1935, 1.73, 93.1
   * - stopband
     - replayed
     - 232.4
     - 1559, 1.34, 65.7
     - 1574, 1.36, 66.7
     - 1661, 1.43, 68.2
   * - wakeup
     - live
     - 150
     - 1246, 1.66, 83.6
     - 1209, 1.61, 80.4
     - 1166, 1.56, 87.4
   * - agreement (its transistor run)
     - replayed
     - 152.4
     - 919 s of CPU
     -
     -
   * - image (each of 6 samples)
     - replayed
     - 114
     - 683 to 766, 1.21 on sample 1, 68.4
     -
     -
   * - power
     - replayed
     - 52.4
     - 328, 1.25, 56.8
     -
     -
   * - powerdown (85 C)
     - replayed
     - 30
     - 6, 0.04, 2.8
     -
     -

The model bench's 48 mismatch samples and 3 nominal runs took 65 to 85 s of CPU each in runs made while designing, 141 and 150 s for the two samples rerun with the mended starting point beside other work, and about 15 minutes of the CI run's wall time on eight cores. The agreement bench's model half took 74 s. The flow bench took 593 s of wall time and 588 s of CPU on one core, and the logic and reset benches about 20 s together. The function and stopband runs are the longest single runs (26 to 32 minutes of analysis each), and the image bench, with six samples, costs the most in all among the transistor rows. The spec check of the macro's configuration took 3,365 s of wall time and its three planted faults 186 s. The CPU of the block benches, the ladder's checks and the tests was not measured apart from the total.

The time-outs of the whole-macro benches in ``signoff/eisfir.toml`` are set from the slower earlier runs with about half again as margin: 75 minutes for function and stopband, 45 for wakeup and image, and 50 for agreement (2.7 s a clock over its 762 clocks plus the model's block runs). The model bench has 10 minutes a sample, the flow 25 minutes (about twice its time on one core), and the logic and reset benches 5 minutes each.

Levers taken and tried:

- The replayed benches carry no clock source, which reached no analog input but added four breakpoints a clock. In the power deck at typical this took the time points a clock from 78.8 to 55.8.
- The wake-up record ends each wake once the bank of its first sample has been read twice, at 150 us in place of 170 us.
- A looser transient tolerance was tried three times (trapezoidal integration at reltol 1e-3, and gear at reltol 1e-3 with and without the common mode rising with the supply). Each took the power deck to 20 to 26 time points a clock and 0.6 to 0.8 s a clock, and each stopped stopband or image runs with 1.25e-19 s timesteps, so every bench stays at reltol 1e-4 with gear.
- A digital clock from an XSPICE oscillator in the live runs halved the time points of a short function run but cost 29% more CPU, and was dropped.
- The model's characterisation takes each code's input and output conductance from one operating point, drops each analysis's plot once written (3.0 GB to 0.11 GB a session), and runs the Icarus model at the sidelobe peaks only.

Transient tolerance
-------------------

Every bench runs at reltol 1e-4 with gear. ``make convergence`` runs the function and stopband decks at typical at that tolerance and at reltol 1e-5 (``benches/convergence.toml``), and compares every strobed sample of the two. It was run once, on the decks and sequencer of commit f06db52 (before the stopband bench's window order and the wake's second bank reset), schematic blocks with the extracted ladder, beside other runs on this machine.

.. list-table::
   :header-rows: 1

   * - Figure (typical)
     - reltol 1e-4
     - reltol 1e-5
     - moved
   * - function SNDR (dB)
     - 57.60
     - 57.38
     - -0.22, 1.2% of its margin
   * - function gain (V/V)
     - 1.5084
     - 1.5083
     - -0.007%
   * - stopband at 100 kHz (dB)
     - 48.96
     - 48.91
     - -0.05
   * - stopband at 300 kHz (dB)
     - 59.11
     - 59.29
     - +0.18
   * - stopband at 1.5 MHz (dB)
     - 51.25
     - 52.08
     - +0.83, 5% of its margin
   * - zero-input offset, path A bank 1 (mV)
     - 38.09
     - 39.03
     - +0.93 (2.4%)
   * - analysis CPU, function and stopband (s)
     - 2,179 and 1,847
     - 3,647 and 3,327
     -
   * - time points a clock, function and stopband
     - 88 and 66
     - 159 and 135
     -

Nearly every held sample moves up by the offset's own change, 0.77 mV in the function run and 0.93 mV in the stopband run, within 4 uV and 20 uV of those values. The exceptions are the function run's first four samples (0.72 to 0.76 mV) and the stopband run's windows around the 1.5 MHz tone (0.81 to 0.95 mV). The 1.5 MHz response is only about 0.5 mV at out, so a 0.1 mV spread moves it by 0.8 dB, 5% of that tone's 16 dB margin. No row's figure moves by more than that share of its margin. The offset itself is 2.4% higher at 1e-5, and the offsets in this datasheet carry that as their uncertainty. At reltol 1e-3 the same offset came out 23% low and runs stopped (failure note on the transient tolerance and the simulation budget), so 1e-4 is the loosest tolerance that holds.

Window response
---------------

.. image:: window_response.png

The curve is the committed 8-bit window table as an ideal 5 MHz staircase, which is neither the transistor circuit nor the model. The points are the stopband bench's tones, each from one window in sine and cosine phase less that bank's zero-input sample. The plot is generated by ``make plots`` (``eisfir/plots.py``) from the post logs of the sign-off run of the last landed design (first switch, schematic ladder, bank 0 reference averaged over two windows); it has not been remade for this design.
