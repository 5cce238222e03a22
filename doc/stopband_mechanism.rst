Virtual ground and the stopband at 1.5 MHz
==========================================

Each path's ladder steers its leg currents either to the integrator's virtual ground (vg) or to the dump node, and both sit at vcm. The charge a bank holds is then the input weighted by the window table, provided that vg stays at vcm and that every leg's current reaches vg at the same time. The 8-bit table as an ideal 5 MHz staircase rejects 100 kHz, 300 kHz and 1.5 MHz by 48.0, 61.1 and 58.0 dB. The schematic macro gives 52.4 dB at 1.5 MHz at typical and 49.8 dB at fast_hot in the stopband bench, so 6 to 8 dB are lost there. This note gives the probe runs that locate the loss and size the movement of vg, and what the model has to carry for both.

Every figure here is from the schematic with estimated wire loads, run with the project's simulator options. None is from an extracted layout or from the model. The runs are repeated by ``make probes``, which uses the configuration ``benches/probes/probes.toml``. That configuration includes the sign-off configuration and adds the probe benches, and CI does not run it.

Probe runs
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and drive
     - Corners
     - Record
   * - vg
     - whole macro, replayed drive, DC input at +80%, 0 and -80% of full scale (``--at level=``), path A's vg, oa and vin saved
     - slow_cold
     - 31.8 us, one window of path A and its closing swap
   * - ladder_tone
     - both ladders alone, codes replayed, vg and dump of each held at vcm by bench sources, the stopband bench's tones scaled to the same 41.7 mV at vin, behind the 100 kohm divider (``source=100k``) or a stiff source (``source=1``). The window charge is the current into path A's vg source, integrated by the simulator.
     - typical, fast_hot
     - 231.8 us, eleven windows
   * - ladder_ac
     - one ladder, vg and dump held at vcm, each bit alone steered to vg, current into vg from 1 kHz to 10 MHz
     - typical, fast_hot
     - AC
   * - path_tone
     - whole macro, replayed drive, the stopband bench's tones at 10 kHz and 1.5 MHz only, out, vg, oa and vin saved
     - typical, fast_hot
     - 152.5 us, seven windows

The bench sources in ladder_tone and ladder_ac are measuring instruments. Nothing in the macro's netlist was changed for these runs.

Virtual ground at slow_cold
---------------------------

``python3 -m eisfir.probes vg`` reads the three vg runs and treats every clock of path A's window. For each clock it takes the vg excursion from its value before the edge, the time after the edge at which vg last lies more than 1 mV from its value at the end of the clock, and the integral of (vg - vcm) over the clock. The integral is split into its settling part, the integral of vg less its end-of-clock value, and its static part.

The charge that vg takes from a clock is the integral of (vg - vcm) times the ladder's output conductance at that clock's code. That conductance is g(code)/R, from a nodal solution of the ideal R-2R ladder with its input and dump nodes held (g is 0.5 at code 128, 0.34 at code 32 and 1.33 at code 255). The clock's own charge is code/256 times the integral of (vin - vcm), divided by R, taken from the saved vin. R cancels in their ratio, and the movement of vin appears separately as the kick term, code/256 times the integral of vin less its end-of-clock value. The part of each term that changes sign with the input is half the difference of the +80% and -80% runs, and it is a gain error. The part that does not is half their sum, close to the zero-input run, and it is an offset. Shares are of a full window's charge at 80% of full scale.

.. list-table::
   :header-rows: 1

   * - Figure (vg run, slow_cold, schematic)
     - +80%
     - 0
     - -80%
   * - vg excursion at a code change, largest up and down (mV)
     - +45.1, -22.3
     - +45.1, -22.3
     - +45.2, -22.3
   * - settling to 1 mV after a code change, median and worst (ns)
     - 43, 69
     - 40, 67
     - 39, 60
   * - vg excursion at the window's closing swap (mV)
     - 126
     - 38
     - 87
   * - settling to 1 mV after that swap (ns)
     - 119
     - 67
     - 107
   * - vin kick at a code change, largest (mV)
     - 1.81
     - 1.81
     - 1.82
   * - static vg less vcm, mean over the window (mV)
     - +0.20
     - -0.09
     - -0.36

.. list-table::
   :header-rows: 1

   * - Charge term (vg run, slow_cold, schematic)
     - follows the input (gain, % of the window)
     - does not (offset, % of a full-scale window)
   * - vg settling after code changes
     - -0.008
     - +0.04 (0.10 at zero input)
   * - vg static offset
     - +2.03
     - -0.49
   * - vin kick
     - -0.004
     - +0.005

The excursions at code changes are the same at every input level within 0.1 mV, so they come from the switches' gate charge and not from the signal. Their settling moves 0.04% of a window's charge as an offset, which the bank's zero-input sample removes, and under 0.01% as a gain. In a single clock at a low code the part of the settling that follows the input reaches 2% of that clock's charge, but these parts sum to under 0.01% over the window. The excursion at the closing swap grows with the input because oa has to move from the finished bank's level to the new bank's. The code is 0 in that clock, so no ladder current is lost to it.

The static part is the loop's finite bandwidth seen from vg. A constant ladder current needs an input of about I/(2 pi f_u C) at the amplifier to keep the output ramping, which here is 0.46 mV for the odd part at full code. Through the ladder's output conductance it takes 2.0% of the window's charge as a gain error, and up to 4.7% in one clock, depending on the code through g(code). Because g(code) does not follow the code smoothly, this is a code-dependent compression and shapes the window, not only its gain. Fitting the odd part of the per-clock step of oa to the signal charge leaves a residual of 1.53% of the steps, and 1.39% once the vg term is taken off.

Stopband at 1.5 MHz
-------------------

Each tone is measured as in the stopband bench, as the root-sum-square of one window in sine phase and one in cosine phase relative to 10 kHz, each with a zero-input window subtracted. ``python3 -m eisfir.probes tone`` prints the rejection, the level of the departure from the ideal staircase, and the response relative to 10 kHz as a vector, so that runs can be subtracted from each other. The ladder runs take each window from the middle of its code-0 clock, because the window's first edge is also a code change.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - 1.5 MHz, typical (dB)
     - 1.5 MHz, fast_hot (dB)
     - departure from the staircase, typical, fast_hot (dB below 10 kHz)
   * - ideal 8-bit staircase (computed)
     - 58.0
     - 58.0
     -
   * - ladder_ac, each bit's complex current, ladder RC alone
     - 52.0
     - 51.0
     - 54.3, 53.1
   * - ladder_tone, stiff source
     - 51.9
     - 51.2
     - 54.3, 53.2
   * - ladder_tone, 100 kohm divider
     - 52.0
     - 51.1
     - 54.7, 53.6
   * - path_tone, out samples
     - 51.1
     - 49.6
     - 52.8, 51.3
   * - stopband bench, sign-off run
     - 52.4
     - 49.8
     -

The ladder runs give 48.0 and 61.1 dB at 100 kHz and 300 kHz at both corners, within 0.2 dB of the staircase, so the loss is confined to the higher tone. Taking the runs as vectors apart gives each mechanism's own departure at 1.5 MHz.

.. list-table::
   :header-rows: 1

   * - Mechanism at 1.5 MHz
     - Runs compared
     - typical (dB below 10 kHz)
     - fast_hot (dB below 10 kHz)
   * - ladder RC lag
     - ladder_ac less the staircase
     - 54.3
     - 53.1
   * - switch edges
     - ladder_tone stiff less ladder_ac
     - 87.4
     - 82.4
   * - vin kick and coupling between the paths
     - ladder_tone 100 kohm less stiff
     - 77.2
     - 72.5
   * - amplifier and bank, vg settling among them
     - path_tone less ladder_tone 100 kohm
     - 64.8
     - 64.1
   * - vg's offset through the ladder's output conductance
     - path_tone, saved vg times g(code)
     - 73.5
     - 75.8

The ladder's RC lag is the mechanism. It alone takes 1.5 MHz from 58.0 to 52.0 dB at typical and to 51.0 dB at fast_hot, so it costs 6.0 and 7.0 dB. The switch edges and the kick on vin stay 18 dB or more below it. The amplifier and the bank add a departure of about -64 dB, which moves the figure a further 0.9 dB at typical and 1.5 dB at fast_hot. Only part of that is vg's measured offset acting through the ladder's output conductance, and the rest was not traced further.

Mechanism
---------

In ladder_ac each bit's current into vg lags the next higher bit's by about 9.4 ns at typical and 10.9 ns at fast_hot, so bit 0 arrives 65 ns (typical) and 75 ns (fast_hot) after bit 7. That is 34 deg and 40 deg at 1.5 MHz. The lag adds one step for every series section between the input and the leg, which is the signature of capacitance on the ladder's series nodes. A model in which bit b is delayed by (7 - b) times 9.2 ns already gives 52.3 dB, against 52.0 dB from the AC run.

The series dummies carry most of that capacitance. At the operating point (ladder_caps) each 12 um by 0.3 um dummy has 14.6 fF from gate to each side in its NMOS and 13.8 fF in its PMOS at typical, with 3.1 to 3.4 fF of junction, so each side of a dummy pair holds 35 fF (37 fF at fast_hot). An rppd unit has about 9 fF at each end and the wire load is 3 fF a node. A lumped nodal estimate of the ladder, a short calculation not kept in the project, gives bit 0 a lag of 12 deg at 1.5 MHz and 56.7 dB with the rppd and wire capacitance alone, and 29 deg and 53.2 dB once 35 fF is added at each side of every dummy. The dummies' gates are tied to the rails, so their channel capacitance loads the series path exactly where the low legs' current passes. The leg switches sit next to vg or the dump node, which are held, and add little lag.

What the model must carry
-------------------------

The model has to take each bit's complex current against frequency from an AC run of the ladder as drawn, with its series dummies, at the corner. A nodal model of the rppd units alone leaves out about 5 dB at 1.5 MHz. The extracted ladder will add wiring to the same series nodes, so the lag should be taken from its extracted netlist once it exists. A delay of (7 - b) times 9.2 ns (typical) or 10.5 ns (fast_hot) on bit b comes within 0.5 dB of the AC result. On the extracted ladder inside the path, the low legs also lose amplitude above 1 MHz with little extra phase (bit 1 falls to 0.78 of its gain at 3.1 MHz at fast_hot), so the model fits each leg to a gain, a delay and a first-order pole, after the integrator loop's own response (peaking to 1.026 at 2.4 MHz at typical) is divided out of each leg's current. Bit 0 still misfits by 37% (typical) to 45% (fast_hot) at the top of the band, and the cause was not traced. Its weight is 1/255 of the window.

The model also has to carry vg's static offset through the ladder's output conductance at each code, because it is a gain error of 2% of the window at slow_cold that varies with the code and shapes the window. The code-change spikes on vg and the kick on vin follow the switches and not the input. They integrate to an offset that the zero-input sample removes, and their share of the signal is under 0.01%, so the model need not carry them. The departure of about -64 dB that the amplifier and bank add at 1.5 MHz is not yet explained, and the agreement row is where it will show.

Agreement at 100 kHz
--------------------

At 100 kHz the window sits at its band edge, so the figure is set by how the path's gain varies with the code. Three terms of the model carry that variation: the legs (gain, lag and pole of each bit), the loading of vin by both ladders' input conductance, and the compression of the current by vg's resistance through the ladder's output conductance. Each term was sized at typical in two ways. In the model, one term at a time was made flat. In the transistors, an AC run of both paths (extracted ladder, other blocks schematic) was made at each clock's pair of codes (path A at entry n of the table, path B at entry n + 50), and the transfer from the EMF to path A's bank current was summed over the window as a staircase. That sum gives 49.09 dB, against 49.21 dB from the transient of the agreement bench, so the figure comes from the static gain at each code and not from switching.

.. list-table::
   :header-rows: 1

   * - 100 kHz, typical
     - model, first characterisation
     - model, g_out with vin held
     - transistors
   * - rejection below 10 kHz (dB)
     - 46.68
     - 49.25
     - 49.21
   * - legs, change in phase with the staircase (thousandths of the 10 kHz response)
     - +0.03
     - +0.00
     -
   * - vin loading
     - +0.41
     - +0.41
     - +0.44
   * - compression at vg
     - +0.21
     - -0.95
     - -0.97

The staircase alone gives 47.97 dB. The transistors' vin loading is an ideal ladder fed by the saved vin less vcm of a probe transient (a copy of the agreement bench, 47.04 dB), and their compression is the out samples of the same run less that figure. Over the two 10 kHz windows, vin less vcm in each clock follows the model's loading 1 / (1 + 100 kohm (g_in,A + g_in,B)) with a slope of 0.94 and a residual of 0.08% rms, so the input conductance is right in size and sign. Path B's code moves path A's transfer by at most 0.03%. The bench's vcm (100 ohm) adds about 0.1% to vin's movement, but it follows the sum of the two codes, which stays within 255 to 272 over the window, so it acts as a gain.

The compression term was wrong in the first characterisation. Its output conductance came from the admittance at vg with vin on its 100 kohm source and both paths' vg driven together, so vin moved by 0.66 times vg at code 255, a movement that the input conductance already carries. The output conductance is now taken with vin held by a 1 mohm source. It comes out at 4.99 uS at code 128 and 12.8 uS at code 255 (6.24 uS before), which matches the nodal g(code) / R of the section on the virtual ground. Because this conductance grows smoothly with the code, the compression lowers the response at 100 kHz by 0.95 thousandths instead of raising it.

The amplifier's finite DC gain (about 1,800, from the loop run) also lets the bank's charge leak through the output conductance over the window. A calculation gives 0.05 thousandths in quadrature at 100 kHz, under 0.01 dB, and the model leaves it out. These runs were made at typical only, with scripts kept outside the project.

Zero-input reference
--------------------

The first window after wake-up has no code change at its first edge, so its zero-input sample differs from later ones by 149 uV at out at typical and 87 uV at fast_hot (path_tone). The stopband bench averages that window with a later one for bank 0's reference, so its 1.5 MHz figure carries half of this difference. Taken from the later zero-input window alone, path_tone gives 51.1 dB (typical) and 49.6 dB (fast_hot). With the stopband bench's average it gives 52.4 and 49.0 dB. The bench's own figures are not changed here.

These probe runs were made while the bench held vcm at 0.6 V from time zero. Once the bench's reference rose with the supply, the first window after the first wake came out about 0.5 mV low at every input level, because bank 0 was reset while vcm was still rising. The sequencer now resets bank 0 again at the end of the wake and gives path A's first swap its code edge, which brings the first window within 0.023 mV of the second (design note on the first window after a wake). The stopband bench no longer uses the first window as a reference. It takes bank 1's reference from path A's second window and bank 0's from its third, both after a code edge.

Not run
-------

The stopband probes were run at typical and fast_hot only, and the vg probe at slow_cold only. No probe used the extracted ladder or mismatch. The path probe holds the 10 kHz and 1.5 MHz tones only, and 100 kHz and 300 kHz were taken from the ladder runs and the stopband bench.
