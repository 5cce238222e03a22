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
     - 1 samples continuously (0 is not implemented yet and also samples continuously)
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

Performance
-----------

The figures are from the whole sign-off run that CI makes (``signoff run signoff/eisfir.toml``), on the schematic with estimated wire loads and the kit's devices, at the corners of the specification (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, res and cap bcs; fast_hot: ff, 1.32 V, 85 C, res and cap wcs). None is from an extracted layout, and none is from the model, which is not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - function: SNDR of 10 kHz at 80% of full scale, 20 samples (dB)
     - 40 min
     - 67.0
     - 68.7
     - not measured (timestep failure)
   * - gain from source EMF to out at 10 kHz (V/V)
     -
     - 1.510
     - 1.718
     -
   * - stopband: worst of 100 kHz, 300 kHz and 1.5 MHz below 10 kHz (dB)
     - 35 min
     - 49.0
     - 48.9
     - 49.8
   * - wakeup: en to the first sample within 0.5% (us)
     - 40 max
     - 31.75
     - 31.75
     - 31.75
   * - image: worst of 6 mismatch samples (dB)
     - 35 min
     - 60.3
     -
     -
   * - active power (uW)
     - 40 max
     - 23.5
     -
     -
   * - power-down current at 85 C (nA)
     - 200 max
     - 70.0
     -
     -
   * - stability: phase margin, worst over codes and levels (deg)
     - 60 min
     - 71.2
     - 61.5
     - 69.2
   * - startup: worst of en, 1 us and 1 ms ramps (us)
     - 5 max
     - 0.78
     - 1.38
     - 0.58

The function row at fast_hot is not measured: the live run stops at 32.5 us with a timestep failure at a bank reset. It is listed in ``signoff/pending``. The stopband figures per tone are:

.. list-table::
   :header-rows: 1

   * - Tone
     - typical
     - slow_cold
     - fast_hot
   * - 100 kHz (dB)
     - 49.0
     - 48.9
     - 49.8
   * - 300 kHz (dB)
     - 59.0
     - 58.8
     - 64.0
   * - 1.5 MHz (dB)
     - 52.4
     - 53.0
     - 49.8

The model's stopband over 100 kHz to 4.5 MHz, the agreement between model and transistors, the sequencer's logic bench, reset test and flow are not built yet and have no figures.

Block figures
-------------

Each block has its own characterisation deck in ``benches/``. The figures below are from ``signoff sim signoff/eisfir.toml BENCH`` at all three corners on the schematic, with estimated wire loads, as last run in the working tree that is committed here.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Target
     - typical
     - slow_cold
     - fast_hot
   * - eisfir_ladder
     - INL (LSB, from the difference of +/- 41.7 mV sweeps)
     - 0.5
     - 0.008
     - 0.17
     - 0.043
   * - eisfir_ladder
     - input resistance spread over codes (%)
     - 0.5
     - 0.000002
     - 0.0008
     - 0.000001
   * - eisfir_ladder
     - input resistance (kohm)
     - 100
     - 100.3
     - 90.7
     - 111.4
   * - eisfir_ladder
     - switch leakage into vg (LSB, code dependent, input independent)
     -
     - 0.05
     - 0.24
     - 3.6
   * - eisfir_bootsw
     - on resistance over vcm +/- 0.3 V (ohm)
     - 2000
     - 501
     - 1212
     - 357
   * - eisfir_bootsw
     - largest device voltage (V)
     - vdd + 0.1
     - 1.289
     - 1.247 (unmet)
     - 1.398
   * - eisfir_bank
     - read ratio
     - 0.95
     - 0.948
     - 0.947
     - 0.948
   * - eisfir_bank
     - hold droop in 1 us (%)
     - 0.05
     - 0.00005
     - 0.00005
     - 0.0009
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
     - 9.5
     - 11.9
   * - eisfir_ota
     - supply current (uA)
     - 8
     - 7.5
     - 5.8
     - 9.0
   * - integrator loop
     - unity-gain frequency, worst over codes and levels (MHz)
     - 6
     - 6.43
     - 6.10
     - 6.83
   * - integrator loop
     - phase margin, worst over codes and levels (deg)
     - 60
     - 71.2
     - 61.5
     - 69.2
   * - eisfir_bias
     - start-up, worst of en and 1 us and 1 ms ramps (us)
     - 5
     - 0.78
     - 1.38
     - 0.58
   * - eisfir_bias
     - supply current with both amplifiers (uA)
     - 4
     - 4.11
     - 3.24
     - 4.80
   * - bias and both amplifiers
     - power-down current at the corner's temperature (nA)
     -
     - 0.69
     - 0.07
     - 32.0

The bootstrapped switch's gate-discharge cascode sees 1.247 V for a moment at turn-off with its input at vcm + 0.3 V at slow_cold, against 1.18 V. This is listed in ``signoff/pending``. The budget of 10 nA a block in power-down applies at typical and 85 C, where the startup bench gives 6.5 nA for the bias and both amplifiers together (``--at temp=85``).

Simulation cost
---------------

Every whole-macro bench prints the CPU seconds of its transient, the CPU seconds a 5 MHz clock and the time points a clock (``eisfir/runtime.py`` reads them from ngspice's ``rusage``). The figures below are from the same sign-off run, one ngspice thread a run with eight runs side by side on eight cores, so a run alone is somewhat faster. The macro holds about 600 PSP transistors. Live runs have the sequencer in d_cosim with Icarus behind adc and dac bridges; replayed runs drive the same control nodes from PWL sources recorded by Icarus from the same RTL at build time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Drive
     - Simulated time (us)
     - typical: CPU (s), s a clock, points a clock
     - slow_cold
     - fast_hot
   * - function
     - live
     - 224
     - 1256, 1.12, 88
     - 1320, 1.18, 89
     - stops at 32.5 us
   * - wakeup
     - live
     - 236
     - 1258, 1.07, 87
     - 1265, 1.07, 85
     - 1360, 1.15, 90
   * - stopband
     - replayed
     - 234
     - 1140, 0.97, 88
     - 1107, 0.95, 86
     - 1249, 1.07, 94
   * - image (each of 6 samples)
     - replayed
     - 114
     - 575, 1.01, 89
     -
     -
   * - power
     - replayed
     - 52.4
     - 217, 0.83, 79
     -
     -
   * - powerdown (85 C)
     - replayed
     - 30
     - 81, 0.54, 28
     -
     -

Live and replayed runs cost about the same, 0.95 to 1.18 s a clock and 85 to 94 points a clock while both paths run, because the analog blocks set the time points once ngspice's cut of trtol to 1 for XSPICE devices is undone (``xtrtol = 7`` in the live drive). In a 14 us trial of the live deck, trtol at 1 took 43% more points (4821 against 3378), and the KLU solver and a 100 ns maximum step each shortened the run. The whole of CI, sign-off included, took 41 minutes on eight cores, within the two hours that CI allows. Its longest runs are the live function and wakeup runs, at 21 to 23 minutes of CPU each.

Window response
---------------

.. image:: window_response.png

The curve is the committed 8-bit window table as an ideal 5 MHz staircase, which is neither the transistor circuit nor the model. The points are the stopband bench's tones on the schematic, each from one window in sine and cosine phase less that bank's zero-input sample. The plot is generated by ``make plots`` (``eisfir/plots.py``) from the post logs of the whole sign-off run that gave the figures above.
