Crossed corners and mismatch
============================

The specification's corners pair the slow MOS corner with the lowest supply, -40 C and the resistor and capacitor corners of highest gain, and the fast MOS corner with the highest supply, 85 C and the corners of lowest gain. A part can also see any other combination that the specification's ranges allow (1.08 to 1.32 V, -40 to 85 C, and the resistor and capacitor corners independent of the MOS corner). The amplifier, the integrator loop, the bias start-up, the ladder, the bootstrapped switch and the bank were therefore run once at each of the crossings below, besides the three corners of sign-off. Every figure in this section is from the schematic with estimated wire loads, not from an extracted layout or the model.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Case
     - MOS
     - vdd, vddd (V)
     - Temperature (C)
     - res, cap
     - Run as
   * - ss_low_hot
     - ss
     - 1.08
     - 85
     - bcs
     - slow_cold with ``--at temp=85``
   * - ff_low_hot
     - ff
     - 1.08
     - 85
     - wcs
     - fast_hot with ``--at vdd=1.08 --at vddd=1.08``
   * - ff_high_cold
     - ff
     - 1.32
     - -40
     - wcs
     - fast_hot with ``--at temp=-40``
   * - ss_high_cold
     - ss
     - 1.32
     - -40
     - bcs
     - slow_cold with ``--at vdd=1.32 --at vddd=1.32``
   * - ss_rc_wcs
     - ss
     - 1.08
     - -40
     - wcs
     - corner slow_cold_rc_wcs of ``benches/crossings/crossings.toml``
   * - ff_rc_bcs
     - ff
     - 1.32
     - 85
     - bcs
     - corner fast_hot_rc_bcs of ``benches/crossings/crossings.toml``

vddd follows vdd at every supply crossing, as at the corners, because the sequencer's supply comes from the same regulator. signoff accepts a corner parameter in ``--at``, so vddd is set by a second ``--at`` beside vdd. The resistor and capacitor crossings need corners that the specification's configuration does not hold, so they are kept in ``benches/crossings/crossings.toml``, which has no rows and is outside the folder that CI runs.

``make crossings`` runs all six benches at the three corners and the six crossings (``signoff sim`` once per bench and case, three at a time on one core each) and collects the figures into ``build/crossings.txt``. It is not part of CI. ``--bench`` and ``--case`` of ``benches/crossings/crossings.py`` restrict a run to some benches or cases. The amplifier, loop, start-up and ladder tables below are from a run of the first four benches. The switch and bank tables are from a later run of the bootsw and bank benches alone on the present switch (``python3 benches/crossings/crossings.py --bench bootsw --bench bank -j 2``).

Results
-------

Targets are those of the blocks' design (amplifier DC gain 60 dB and GBW 6 MHz, loop phase margin 60 deg and unity-gain frequency 6 MHz, start-up under 5 us, ladder INL 0.5 LSB, switch on-resistance 2000 ohm, largest device voltage vdd + 0.1 V and top plate at or above vdda, bank droop 0.05% in 1 us). The loop's phase margin and the start-up time are also the specification's stability and startup rows.

.. list-table:: Amplifier alone (ota bench, open loop into 1.2 pF with dc closed through a large inductor)
   :header-rows: 1

   * - Case
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin into 1.2 pF (deg)
     - Supply current (uA)
     - Systematic offset (mV)
     - Result
   * - typical
     - 64.9
     - 10.6
     - 64.1
     - 7.53
     - 0.011
     - met
   * - slow_cold
     - 63.6
     - 9.48
     - 60.6
     - 5.77
     - -0.109
     - met
   * - fast_hot
     - 66.4
     - 11.9
     - 64.2
     - 8.96
     - 0.087
     - met
   * - ss_low_hot
     - 60.3
     - 9.50
     - 60.1
     - 8.99
     - -0.051
     - met, gain 0.3 dB above target
   * - ff_low_hot
     - 62.0
     - 10.2
     - 67.7
     - 8.38
     - 0.079
     - met
   * - ff_high_cold
     - 69.6
     - 12.1
     - 64.5
     - 5.92
     - 0.020
     - met
   * - ss_high_cold
     - 68.1
     - 11.4
     - 60.0
     - 6.40
     - -0.037
     - met
   * - ss_rc_wcs
     - 64.0
     - 7.90
     - 70.6
     - 4.76
     - -0.097
     - met
   * - ff_rc_bcs
     - 66.1
     - 13.4
     - 57.7
     - 10.85
     - 0.090
     - met

The phase margin in this table is that of the bare amplifier in unity feedback into 1.2 pF. It is given for comparison only. The target of 60 deg applies to the integrator loop with its ladder, bank and switches (next table), which keeps 64.9 deg at ff_rc_bcs.

.. list-table:: Integrator loop (stability bench, worst over codes 0, 38 and 255 and outputs at vcm and vcm +/- 0.27 V)
   :header-rows: 1

   * - Case
     - Phase margin (deg)
     - Unity-gain frequency (MHz)
     - Loop gain at 1 mHz (dB)
     - 1/(2 pi f R C) (%)
     - Result
   * - typical
     - 71.2
     - 6.43
     - 48.4
     - 1.18
     - met
   * - slow_cold
     - 61.5
     - 6.10
     - 46.7
     - 1.52
     - met
   * - fast_hot
     - 69.2
     - 6.83
     - 50.0
     - 0.91
     - met
   * - ss_low_hot
     - 64.2
     - 6.16
     - 43.6
     - 1.49
     - met
   * - ff_low_hot
     - 75.6
     - 5.83
     - 45.8
     - 1.06
     - unity-gain frequency under 6 MHz
   * - ff_high_cold
     - 71.0
     - 6.82
     - 52.8
     - 0.93
     - met
   * - ss_high_cold
     - 67.2
     - 7.30
     - 50.9
     - 1.29
     - met
   * - ss_rc_wcs
     - 67.9
     - 4.77
     - 47.0
     - 1.31
     - unity-gain frequency under 6 MHz
   * - ff_rc_bcs
     - 64.9
     - 8.48
     - 49.7
     - 1.09
     - met

The loop gain is taken at 1 mHz, where the bench's holding inductor closes dc. At codes above 0 the inductor also loads the amplifier's output with the ladder, so this is a loaded gain, and it lies 14 to 17 dB under the amplifier's own DC gain of the first table. It is under the 60 dB planned for the amplifier in every case, lowest at ss_low_hot (43.6 dB). At the ends of the swing vg then moves by about vout/A, which makes the integrator leak and compress there. Neither a recovered output-stage gain nor a whole-macro function run at ss_low_hot has been made, so this remains open.

The column 1/(2 pi f R C) is derived from two runs of the same case. f is the loop's unity-gain frequency above, R the ladder's input resistance from the ladder bench, and C the nominal 21 pF bank scaled by the kit's cap_cmim corner (0.9 at bcs, 1.1 at wcs). It is the resistance that vg presents against the ladder's, which sets the vg compression of the ladder current at full code.

.. list-table:: Bias start-up (startup bench, with both amplifier loads)
   :header-rows: 1

   * - Case
     - Start-up, worst (us)
     - From en (us)
     - From 1 us ramp (us)
     - From 1 ms ramp (us)
     - Bias current (uA)
     - Result
   * - typical
     - 0.78
     - 0.78
     - 0.25
     - 0
     - 4.11
     - met
   * - slow_cold
     - 1.38
     - 1.38
     - 0.19
     - 0
     - 3.24
     - met
   * - fast_hot
     - 0.58
     - 0.58
     - 0.26
     - 0
     - 4.80
     - met
   * - ss_low_hot
     - 0.81
     - 0.81
     - 0.21
     - 0
     - 5.03
     - met
   * - ff_low_hot
     - 0.64
     - 0.64
     - 0.26
     - 0
     - 4.47
     - met
   * - ff_high_cold
     - 0.82
     - 0.82
     - 0.28
     - 0
     - 3.16
     - met
   * - ss_high_cold
     - 1.11
     - 1.11
     - 0.23
     - 0
     - 3.60
     - met
   * - ss_rc_wcs
     - 1.17
     - 1.17
     - 0.16
     - 0
     - 2.65
     - met
   * - ff_rc_bcs
     - 0.53
     - 0.53
     - 0.21
     - 0
     - 5.88
     - met

The bias current follows the rppd corner, as a beta multiplier's should (2.65 uA with res wcs at ss, 5.88 uA with res bcs at ff). At ff_rc_bcs each amplifier then draws 10.9 uA against 7.5 uA at typical. Active power is specified at typical only.

.. list-table:: Ladder (ladder bench, 256 codes, vg and dump held at vcm)
   :header-rows: 1

   * - Case
     - INL (LSB)
     - DNL (LSB)
     - Input resistance (kohm)
     - Switch leakage into vg (LSB)
     - Gain error (%)
     - Result
   * - typical
     - 0.008
     - 0.017
     - 100.3
     - 0.05
     - -0.32
     - met
   * - slow_cold
     - 0.173
     - 0.346
     - 90.7
     - 0.24
     - 10.3
     - met
   * - fast_hot
     - 0.043
     - 0.085
     - 111.4
     - 3.62
     - -10.3
     - met
   * - ss_low_hot
     - 0.053
     - 0.106
     - 91.9
     - 0.19
     - 8.85
     - met
   * - ff_low_hot
     - 0.003
     - 0.006
     - 111.6
     - 0.13
     - -10.4
     - met
   * - ff_high_cold
     - 0.015
     - 0.031
     - 109.1
     - 1.25
     - -8.35
     - met
   * - ss_high_cold
     - 0.010
     - 0.020
     - 89.4
     - 0.02
     - 11.9
     - met
   * - ss_rc_wcs
     - 0.142
     - 0.284
     - 110.4
     - 0.21
     - -9.45
     - met
   * - ff_rc_bcs
     - 0.033
     - 0.067
     - 91.2
     - 2.96
     - 9.60
     - met

These ladder figures come from the ladder's schematic with its estimated wire loads, run before the ladder was drawn. The extracted ladder's linearity at the three corners and over mismatch is given in the datasheet.

.. list-table:: Bootstrapped switch (bootsw bench, present switch)
   :header-rows: 1

   * - Case
     - On-resistance, worst (ohm)
     - Largest device voltage (V)
     - vdd + 0.1 V
     - Least top plate less vdda (V)
     - Turn-on (ns)
     - Off leakage (pA)
     - Result
   * - typical
     - 540.6
     - 1.290
     - 1.30
     - -0.483
     - 0.42
     - -0.34
     - top plate unmet
   * - slow_cold
     - 1436
     - 1.238
     - 1.18
     - -0.451
     - 0.45
     - -0.30
     - stress and top plate unmet
   * - fast_hot
     - 374.8
     - 1.395
     - 1.42
     - -0.502
     - 0.22
     - 0.76
     - top plate unmet
   * - ss_low_hot
     - 1116
     - 1.195
     - 1.18
     - -0.434
     - 0.71
     - -0.36
     - stress and top plate unmet
   * - ff_low_hot
     - 659.9
     - 1.141
     - 1.18
     - -0.411
     - 0.30
     - 0.76
     - top plate unmet
   * - ff_high_cold
     - 335.6
     - 1.412
     - 1.42
     - -0.521
     - 0.22
     - -0.40
     - top plate unmet
   * - ss_high_cold
     - 471.3
     - 1.417
     - 1.42
     - -0.558
     - 0.41
     - -0.30
     - top plate unmet
   * - ss_rc_wcs
     - 1152
     - 1.291
     - 1.18
     - -0.448
     - 0.81
     - -0.30
     - stress and top plate unmet
   * - ff_rc_bcs
     - 403.8
     - 1.401
     - 1.42
     - -0.509
     - 0.21
     - 0.76
     - top plate unmet

The on-resistance is the worst of the inputs at vcm - 0.3 V, vcm and vcm + 0.3 V, and is highest at slow_cold (1436 ohm against 2000 ohm). The largest device voltage exceeds vdd + 0.1 V at slow_cold, ss_low_hot (by 15 mV) and ss_rc_wcs (by 111 mV), so the worst case of the switch's stress is a crossing and not a corner. It comes within 3 mV of its limit at ss_high_cold. The boot capacitor's top plate falls 0.41 to 0.56 V under vdda at turn-off at every case, deepest at ss_high_cold. The turn-on times are a few steps of the bench's 0.2 ns timestep, so they show only that the switch closes within a nanosecond. The off leakage is that of the switch held open across the full 0.6 V swing.

.. list-table:: Bank (bank bench, present switch as the out reset)
   :header-rows: 1

   * - Case
     - Read ratio
     - Hold droop in 1 us (%)
     - Offset at out (mV)
     - Result
   * - typical
     - 0.9475
     - 5e-05
     - -0.518
     - met
   * - slow_cold
     - 0.9474
     - 0
     - -0.525
     - met
   * - fast_hot
     - 0.9475
     - 0.0009
     - -0.687
     - met
   * - ss_low_hot
     - 0.9474
     - 0.0005
     - -0.501
     - met
   * - ff_low_hot
     - 0.9475
     - 0.0006
     - -0.627
     - met
   * - ff_high_cold
     - 0.9477
     - 0.00015
     - -0.549
     - met
   * - ss_high_cold
     - 0.9474
     - 5e-05
     - -0.584
     - met
   * - ss_rc_wcs
     - 0.9476
     - 0
     - -0.502
     - met
   * - ff_rc_bcs
     - 0.9473
     - 0.0011
     - -0.746
     - met

The droop is at most 0.0011% (ff_rc_bcs), under the 0.05% target by a factor of more than 40. The read ratio moves by 0.0004 over the cases, because the bank and the ADC load are both cap_cmim and follow the same corner. The offset is the empty bank's read less vcm and is largest at the fast, hot cases (-0.75 mV at ff_rc_bcs).

Misses
------

No crossing misses the specification's stability or startup row, and every block works at every crossing. The bootstrapped switch misses its stress target at ss_low_hot and ss_rc_wcs as well as at slow_cold, and its top-plate target at every case, as described under the switch's table above. The integrator loop's unity-gain frequency misses its 6 MHz target at two cases with the cap_cmim and rppd corners at wcs, 5.83 MHz at ff_low_hot and 4.77 MHz at ss_rc_wcs. The bias current and so the amplifier's gm scale as 1/R of the rppd, and the Miller capacitor is cap_cmim, so the loop bandwidth follows 1/(R C) of the channel by design. What the 6 MHz protects is the vg compression of the ladder current, which goes as 1/(2 pi f R C) with the channel's own R and C. That figure is 1.31% at ss_rc_wcs and 1.06% at ff_low_hot, inside the 1.52% of slow_cold, where the loop meets 6 MHz.

The block was not changed. A trial with the Miller capacitor cut from 20 um to 17.8 um square (0.6 to 0.48 pF), run as the stability bench at slow_cold and at slow_cold_rc_wcs, raised ss_rc_wcs to only 5.37 MHz (61.4 deg) while slow_cold fell to 55.2 deg, under the stability row. Two further attempts raised the amplifier's tail and output current by a third and a half, the second with a shorter nulling resistor, and met 6 MHz at every case, but the first left 47.1 deg and the second 59.7 deg at fast_hot (failure note on the integrator loop bandwidth). No crossing row was added to the configuration, because no block was mended at a crossing.

Mismatch
--------

Mismatch was run at typical with signoff's fixed seeds 1 to 6 (``signoff sim signoff/eisfir.toml BENCH --corner typical --samples 6``). The configuration holds the rows stability_mismatch and startup_mismatch, which run the stability and startup benches over these six samples with the limits of the stability and startup rows (60 deg minimum, 5 us maximum). Every unit of the ladder, the input pair, the mirrors and the bias core is a separate instance, because copies made with m share one mismatch draw.

.. list-table::
   :header-rows: 1

   * - Seed
     - Amplifier offset (mV)
     - Loop phase margin (deg)
     - Loop unity-gain frequency (MHz)
     - Loop gain at 1 mHz (dB)
     - Start-up (us)
     - Bias current (uA)
     - Ladder INL (LSB)
     - Ladder DNL (LSB)
   * - 1
     - -0.741
     - 72.1
     - 6.84
     - 48.5
     - 0.748
     - 4.30
     - 0.246
     - 0.491
   * - 2
     - -0.010
     - 70.3
     - 6.39
     - 48.1
     - 0.771
     - 4.10
     - 0.076
     - 0.090
   * - 3
     - 1.036
     - 70.4
     - 6.19
     - 48.3
     - 0.795
     - 3.99
     - 0.155
     - 0.240
   * - 4
     - 0.747
     - 72.8
     - 6.32
     - 48.4
     - 0.782
     - 4.10
     - 0.063
     - 0.073
   * - 5
     - 1.195
     - 69.0
     - 6.14
     - 48.0
     - 0.787
     - 4.02
     - 0.127
     - 0.185
   * - 6
     - -1.438
     - 69.6
     - 6.19
     - 47.9
     - 0.813
     - 3.97
     - 0.126
     - 0.136

The ota bench reads the offset at the operating point of its open-loop copy, which the holding inductor puts in unity feedback at dc, so the output sits one input offset from vcm (signed, vg less vcm in the integrator). Without mismatch it is 0.011 mV at typical. Over the six samples it spans -1.44 to 1.20 mV with a standard deviation of 1.06 mV. Every row above met its target in every sample. The worst phase margin is 69.0 deg (seed 5), the longest start-up 0.813 us (seed 6) and the worst INL 0.246 LSB (seed 1).

Amplifier offset and the held sample
------------------------------------

The integrator holds vg at vcm plus the amplifier's offset, while the ladder's dump legs stay at vcm. The offset therefore drives a current through the ladder's output conductance at vg, which depends on the code, and that current is integrated with the signal over the window. The bank starts each window with no charge and the read returns only the charge, so the offset appears as a fixed charge, the offset times the window's integrated output conductance. The code sequence is the same in both banks of a path, so both banks of a path carry the same charge offset, and the two paths differ by the difference of their amplifiers' offsets.

A nodal calculation of the ideal ladder with the committed window table, the source's 100 kohm and the other path's 100 kohm at vin (a calculation, not a transistor run) gives about 5.3 mV of source EMF per mV of offset, of opposite sign. With the typical gain of 1.51 from source EMF to out (function run at typical, schematic) that is about -8 mV at out per mV of offset. The six samples' offsets of up to 1.44 mV would move the held sample by up to about 11 mV, or about 5% of the +/- 0.2 V output range. The common part of the two paths' offsets is a DC offset of the stream, which is untrimmed like the gain. The difference between the paths alternates with the samples, so it lies at 50 kHz, half the sample rate, outside the 10 kHz band. The stopband bench subtracts each bank's zero-input sample, so the offset does not enter its figures.

Simulation cost
---------------

The rows stability_mismatch and startup_mismatch add twelve runs to CI. One stability run at typical took 65.6 s of CPU and one startup run 17.9 s (``signoff sim`` alone on one core, ngspice and signoff together), so the two rows add about 500 s of CPU, against the 12,000 s that CI is held to. The whole ``make crossings`` run is 36 runs and took about 6 minutes on three cores.

Not run
-------

No whole-macro bench (function, stopband, wakeup, image, power) was run at a crossing, and the recorded function run at ss, 1.08 V and 85 C that finding 34 of the design review asks for has not been made. The amplifier, loop, start-up and ladder tables were not rerun with the present switch and the ladder's extracted netlist, which ``make crossings`` now uses. The ladder's schematic was run over six samples by ``signoff sim``. The extracted ladder is held over the same six samples by the row linearity_mismatch of ``signoff/ladder.toml``.
