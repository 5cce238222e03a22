Integrator loop bandwidth
=========================

With a 0.8 pF Miller capacitor and the 47 kohm nulling resistor, the integrator loop with its ladder, bank and switches crossed unity at 5.58 MHz at typical and 5.25 MHz at slow_cold (stability bench). That is below the 6 MHz needed to keep the vg compression of the ladder current under budget. The bare amplifier had 9.9 MHz into 1.2 pF, because the loop's feedback factor and the series switch and plate loads take the rest.

The Miller capacitor is now 0.6 pF. The loop crosses at 6.1 MHz (slow_cold) to 6.8 MHz (fast_hot) with a phase margin of 61.5 deg at slow_cold and 71 deg at typical. Moving the nulling resistor did not help: 70 kohm lifted the high-frequency gain and left 35 deg at fast_hot, and 35 kohm left 53 deg at slow_cold, so it stays at 47 kohm.

Crossings with rppd and cap_cmim at wcs
---------------------------------------

At two crossings the loop's unity-gain frequency is under 6 MHz: 4.76 MHz at ss_rc_wcs (ss, 1.08 V, -40 C, res and cap wcs) and 5.82 MHz at ff_low_hot (ff, 1.08 V, 85 C, res and cap wcs). The bias current and so every gm of the amplifier go as 1/R of the rppd, and the Miller capacitor is cap_cmim. The worst unity-gain frequency is always at code 255. With code 0 the loop crosses unity at about twice that frequency, and it is there that the phase margin falls first when the amplifier is made faster.

Three attempts were made on the amplifier. None met every condition, so the committed circuit is unchanged. Each was run as the stability bench at the cases below, the ota bench at typical and the startup bench at slow_cold (``signoff sim``, schematic blocks with the present switch and the ladder's extracted netlist). The present circuit was run again in the same way for comparison.

.. list-table:: Loop phase margin (deg) and unity-gain frequency (MHz), worst over codes and output levels
   :header-rows: 1

   * - Case
     - Present circuit
     - Miller 0.48 pF
     - Tail 4, sink 6 units
     - Tail 4, sink 6 units, nulling 40 kohm
   * - typical
     - 69.9, 6.40
     -
     - 57.6, 10.13
     - 68.9, 8.74
   * - slow_cold
     - 60.2, 6.06
     - 55.2
     - 66.1, 8.21
     - 63.6, 7.69
   * - fast_hot
     - 70.2, 6.80
     -
     - 47.1, 12.50
     - 59.7, 10.05
   * - ss_low_hot
     - 62.9, 6.12
     -
     - 66.1, 8.50
     - 67.5, 7.87
   * - ff_low_hot
     - 74.4, 5.82
     -
     - 57.0, 9.74
     - 69.5, 8.10
   * - ss_rc_wcs
     - 66.7, 4.76
     - 61.4, 5.37
     - 72.1, 6.65
     - 71.1, 6.08
   * - amplifier supply current at typical (uA)
     - 7.53
     -
     - 10.70
     - 10.70
   * - start-up at slow_cold (us)
     - 1.38
     -
     - 1.40
     - 1.39

The first attempt cut the Miller capacitor from 20 um to 17.8 um square (0.6 to 0.48 pF) and was run earlier at slow_cold and ss_rc_wcs only. It raised ss_rc_wcs to 5.37 MHz and left slow_cold at 55.2 deg.

The second attempt raised the tail from three to four mirror units (4 uA) and the output sink from four to six (6 uA), with the Miller capacitor and the 47 kohm nulling resistor kept. The output device stays at three units, which now match the sink's current with 2 uA in each side of the pair. Every case met 6 MHz, but the crossing at code 0 moved to 20 to 23 MHz at typical and fast_hot, and the phase margin fell to 57.6 deg at typical, 47.1 deg at fast_hot and 57.0 deg at ff_low_hot. The crossing at code 0 roughly doubled for 33% more tail current, which points to a crossing above the nulling zero, where the loop gain grows with both stages' gm and with the nulling resistor.

Three screening runs of the stability bench at fast_hot and ss_rc_wcs then set the nulling resistor for the third attempt. Its value is scaled from the 47 kohm at 90 um by length.

.. list-table:: Screening runs, phase margin (deg) and unity-gain frequency (MHz)
   :header-rows: 1

   * - Change
     - fast_hot
     - ss_rc_wcs
     - slow_cold
   * - tail 4, sink 6 units, nulling 31 kohm (60 um)
     - 73.7, 8.04
     - 62.2, 5.63
     -
   * - tail 4 units, output device 2 units, sink 4 units, nulling 47 kohm
     - 65.2, 7.79
     - 65.3, 5.26
     -
   * - tail 4, sink 6 units, nulling 38 kohm (73 um)
     - 63.9, 9.44
     - 69.1, 5.94
     - 61.9, 7.56

The third attempt kept the currents of the second and shortened the nulling resistor from 90 um to 77 um (about 40 kohm). It met 6 MHz at every case (6.08 MHz at ss_rc_wcs) and 60 deg at every case but fast_hot, where code 0 with the output at vcm + 0.27 V gave 59.7 deg. It fails the stability row. From 38 to 40 kohm the ss_rc_wcs unity-gain frequency rose by 0.14 MHz while the fast_hot phase margin fell by 4.2 deg, so a value in between could meet both by a few tenths at most. It was not run, because that margin would also have to hold over mismatch and at ff_rc_bcs. ff_rc_bcs (ff, 1.32 V, 85 C, res and cap bcs), which had the least margin of the crossings before, was not run with either attempt.

The second and third attempts add 3.2 uA to each amplifier at typical (7.53 to 10.70 uA), so about 7.6 uW to the macro's 23.6 uW of active power, estimated from the ota bench and not from a power run. The bank, bias start-up and ladder do not depend on the amplifier's current, and start-up at slow_cold stayed at 1.39 to 1.40 us.
