First window after a wake
=========================

Each bank is reset with both plates on vcm and then floats until its path swaps to it. When the bank joins the integrator, its vg plate is pulled from wherever it floated to vg, and the charge for that step comes from the integrating capacitor itself. In RUN every bank is reset four clocks after its read, at a settled vcm, and the reset switch's release leaves the floating plates about 19 mV below vcm. The step at the swap is then the same in every window, and the charge it takes (about 2.8 fC with the plate's 0.15 pF) is part of the offset at zero input.

The first window of each path after a wake integrates on bank 0, which the sequencer resets in the first four clocks of WAKE. The bench's reference brings vcm up with the supply through 100 ohm and 10 nF (until the failure note on the transient tolerance the benches held vcm at 0.6 V from time zero), and pd falls 1.1 us after the supply has risen, so at the end of that reset vcm stands at 0.517 V and not 0.600 V. The plates keep that level while vcm rises, and bank 0 joins vg 105 mV below vcm instead of 19 mV. The extra 86 mV on the plate's 0.15 pF takes about 13 fC from the integrating capacitor, which starts the first window with oa 0.6 mV higher than every later window and ends it 0.5 to 0.6 mV lower at out, at either sign of the input. In the function bench this is the whole departure of the first sample of each path.

Path A's first window has a second, smaller difference. Every later swap of either path happens on the code edge from table[99] (38) to table[0] (0), and the steering charge of that edge reaches vg while the banks change. In WAKE path A's code is held at 0, so its first swap has no edge and its first window lacks about 0.06 to 0.10 mV at out. Path B swaps at n = 50 of the first frame, after half a window of live codes, and has the edge.

Runs
----

Every run below is a whole-macro transient at typical, made with ``signoff sim`` through ``benches/probes/probes.toml`` (or a private copy of it for the variants), with the schematic blocks and the ladder's extracted netlist that signoff supplies. The drive is the sequencer's vector replayed through PWL sources, recorded with enable rising at 0.5 us, and the input is a DC EMF at +80%, 0 or -80% of full scale (``--at level=``). The samples are taken where the strobe falls, as ``eisfir.samples.strobed`` takes them. None of these figures is from the model. ``make probes-wake`` repeats fw_mend and banks_mend with the sequencer as it is now, and the decks print the first windows' departures (a_first_step_mv, b_first_step_mv) and the plate levels.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck and sequencer
     - Length
     - CPU
   * - fw_base
     - ``first_window``, sequencer before the mend (the level 0 run from a private copy with the vector kept from before the mend)
     - 62.6 us, two windows of each path
     - 346 s a level, 383 s at level 0
   * - banks
     - ``wake_banks``, sequencer before the mend, +80% only, every bank's plates saved
     - 41.4 us
     - 223 s
   * - primer
     - ``first_window`` with a variant sequencer in which bank 1 of each path integrates in WAKE (path A at code 255, then 38 in the last clock, path B table[4] to table[49]), so that each path's first window follows a window at the input's level
     - 42.6 us
     - about 290 s a level
   * - rereset
     - ``first_window`` with a variant sequencer that resets bank 0 of each path again in clocks 42 to 45 of WAKE, +80% only
     - 42.6 us
     - 223 s
   * - fw_mend
     - ``first_window``, sequencer after the mend
     - 62.6 us
     - 390 s (+80%), 453 s (-80%), 396 s (0)
   * - banks_mend
     - ``wake_banks``, sequencer after the mend, +80% only
     - 41.4 us
     - 252 s

Samples at out, in mV, with the first window's departure from the second window of the same path:

.. list-table::
   :header-rows: 1

   * - Run, level
     - A first
     - A second
     - B first
     - B second
     - A first less second
     - B first less second
   * - fw_base, +80%
     - 793.179
     - 793.758
     - 793.274
     - 793.757
     - -0.579
     - -0.483
   * - fw_base, -80%
     - 481.817
     - 482.359
     - 481.877
     - 482.360
     - -0.542
     - -0.483
   * - fw_base, 0
     - 637.53
     - 638.09
     - 637.61
     - 638.09
     - -0.561
     - -0.484
   * - primer, +80%
     - 793.271
     -
     - 793.273
     -
     - -0.487
     - -0.484
   * - primer, -80%
     - 481.872
     -
     - 481.876
     -
     - -0.487
     - -0.484
   * - rereset, +80%
     - 793.663
     -
     - 793.758
     -
     - -0.095
     - +0.001
   * - fw_mend, +80%
     - 793.735
     - 793.758
     - 793.759
     - 793.757
     - -0.023
     - +0.002
   * - fw_mend, -80%
     - 482.368
     - 482.360
     - 482.361
     - 482.360
     - +0.008
     - +0.001
   * - fw_mend, 0
     - 638.09
     - 638.09
     - 638.09
     - 638.09
     - -0.003
     - +0.001

The primer and rereset runs stop after the first window of each path, so their departures are taken against the second windows of fw_base, which have the same drive up to their swaps. The level 0 rows come from the deck's own measurements (a_first and the others, printed to 10 uV).

Plates of each bank just before it first joins vg, at +80%, before the mend (banks) and after it (banks_mend):

.. list-table::
   :header-rows: 1

   * - Bank
     - Last reset, before the mend
     - Joins vg
     - vg plate less vcm, before
     - Across the capacitor, before
     - vg plate less vcm, after
     - Across the capacitor, after
   * - A, bank 0
     - WAKE, 1.3 to 2.1 us
     - 11.3 us
     - -104.7 mV
     - -0.033 mV
     - -18.9 mV
     - -0.065 mV
   * - B, bank 0
     - WAKE, 1.3 to 2.1 us
     - 21.3 us
     - -104.5 mV
     - -0.034 mV
     - -18.8 mV
     - -0.066 mV
   * - A, bank 1
     - RUN, n = 6 to 9
     - 31.3 us
     - -18.8 mV
     - -0.066 mV
     - -18.8 mV
     - -0.066 mV
   * - B, bank 1
     - RUN, n = 56 to 59
     - 41.3 us
     - -18.8 mV
     - -0.066 mV
     - -18.8 mV
     - -0.066 mV

vcm was 0.424 V when pd fell (1.35 us), 0.517 V when the wake's reset ended (2.1 us), 0.5955 V at 5 us and within 0.1 mV of 0.600 V from 9 us on. Every reset left the charge across the capacitor within 0.07 mV of zero, so the reset itself is complete. Right after the first swap of each path oa stood 0.60 to 0.65 mV above vcm, against 0.00 to 0.08 mV after every later swap (fw_base).

At zero input the first windows departed by -0.561 mV (path A) and -0.484 mV (path B) before the mend, as they did at +80% and -80%. The note on the virtual ground and the stopband gives 149 uV at typical for the zero-input first window (path_tone). That figure was not reconciled here. It is close to the code edge's share alone, which is what a run with vcm at 0.6 V from time zero would show.

Candidates
----------

A term that follows the level of the window before the swap would change sign with the input. In fw_base the first window's departure is -0.58, -0.56 and -0.54 mV for path A at +80%, 0 and -80%, and -0.48 mV for path B at all three, so at most 0.02 mV of it is odd in the input. The primer run settles it directly: path B's predecessor moved from -103 to -194 mV at oa (+80%) and from +65 to +135 mV (-80%), and its first sample moved by 1 uV. The charge that vg's capacitance takes from the excursion at the swap comes back when vg returns to vcm, so the swap does not carry the finished bank's level into the next one.

The bias and the amplifiers are on and settled long before the first window: the windows start 10 us and 20 us after pd falls, the wake's start-up is under 1.4 us at every corner (startup bench), and vg sits 9 uV from vcm 50 ns before path A's first swap. Resetting bank 0 again late in WAKE, with nothing else changed, removed all of path B's departure and all but 0.095 mV of path A's (rereset), which places the cause in the bank's floating level and not in the amplifier's start. The remaining 0.06 to 0.10 mV of path A is the missing code edge: giving path A a code of 38 in the last clock of WAKE (primer) moved its first sample by +0.055 to +0.092 mV, while path B, which already has the edge, did not move.

Mend
----

The mend below was made and run at typical, and then taken out of the sequencer again. With the sequencer's vectors rebuilt from it, the power bench at typical stopped at 12.505 us and the stopband bench at slow_cold at 63.306 us, each with a 1.25e-19 s timestep and trouble with node vcm, at a bank reset's edge. These are the solver failures of the note on the transient tolerance and the simulation budget: the same stopband deck ran through at slow_cold with either the old vectors or the old stimulus, so the stop follows the step sequence and not a state of the circuit. There was no time left to rerun every replayed bench at every corner with the mend, which a deterministic CI needs before a change of the vectors can stand, so ``rtl/eisfir_seq.sv`` is as before the mend and the first window still errs as described above. The mend is listed in ``signoff/pending``.

Two changes to the WAKE state of ``rtl/eisfir_seq.sv`` mend the first window. Neither moves the first valid strobe, which stays at n = 104 of the first frame, 31.75 us in the function and wakeup benches.

.. list-table::
   :header-rows: 1

   * - WAKE clock
     - Before
     - After
   * - 0 to 3
     - every bank and out reset, codes 0
     - unchanged
   * - 4 to 41, 46 to 48
     - bank 1 of each path on vg, codes 0
     - unchanged
   * - 42 to 45
     - bank 1 of each path on vg, codes 0
     - bank 1 on vg, bank 0 of each path reset again
   * - 49
     - bank 1 of each path on vg, codes 0
     - bank 1 on vg, path A's code table[99] (38)

The second reset places bank 0's plates at the vcm of WAKE clocks 42 to 45 (9.7 to 10.5 us in the benches), 0.8 us before path A's first window and 10.8 us before path B's, so the window starts from the same floating level as every later one as long as vcm has settled by the end of WAKE. Bank 1 is on vg through WAKE and needs no second reset, and its content is read and discarded at the suppressed strobes. The code in the last clock integrates onto bank 1 as well, and path A's swap at n = 0 then has the same 38 to 0 edge as every later swap.

After the mend each path's first window lies within 0.023 mV of its second at +80%, 0 and -80% (fw_mend), and the second windows are the same as before the mend to 1 uV. The function bench was rerun at typical with the mended sequencer running live (``signoff sim signoff/eisfir.toml function --corner typical``, 1,950 s of CPU in the analysis, 32.6 minutes of wall time):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the mend (CI run of commit 7da8842)
     - After the mend
   * - sndr_db, all 20 samples
     - 57.60 dB
     - 75.29 dB
   * - sndr_settled_db, from the third sample on
     - 76.5 dB
     - 76.50 dB
   * - first sample of path A against the tone fitted from the third sample on
     - -0.44 mV
     - -0.026 mV
   * - first sample of path B, likewise
     - -0.30 mV
     - +0.040 mV
   * - gain_vv
     - not recorded here
     - 1.5094

The first two samples now depart from the fitted tone by no more than the third and fourth (0.036 and 0.025 mV). From the fifth sample on the record gives 80.2 dB, so the first four samples still hold a small common settling of 0.02 to 0.04 mV, which was not traced further.

The wakeup bench was rerun at typical with the mended sequencer (``signoff sim signoff/eisfir.toml wakeup --corner typical``, 1,243 s of CPU in the analysis, 20.8 minutes of wall time). Both wakes still reach the 0.5% bound at their first sample, and the first sample's share of the bound fell most at the first wake after power-up:

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Before the mend (CI run of commit 7da8842)
     - After the mend
   * - wake1_us, wake2_us
     - 31.75, not recorded here
     - 31.75, 31.55
   * - wake1_first_share
     - 0.586
     - 0.009
   * - wake2_first_share
     - 0.095
     - 0.028

Bursts
------

With the burst schedule every burst starts with a wake, so each burst's first sample of each path is a first window. Before the mend, a wake within a few microseconds of the supply's rise (the first one after power-up) put -0.5 to -0.6 mV on both first samples, 0.3 to 0.4% of the 150.8 mV amplitude at 80% of full scale, two samples in sixteen. A later wake finds vcm settled, so only path A's missing code edge, 0.06 to 0.10 mV, remains there. The second wake of the wakeup bench is such a wake, at -80% of full scale, and before the mend its first sample (path A) used 9.5% of the bound, about 0.056 mV, against the 0.059 mV that the edge accounts for at -80%. After the mend the two first samples of the function bench depart from the tone by 0.026 and 0.040 mV, under 0.03% of the amplitude.

The mend still depends on vcm having settled by the end of WAKE, 10 us after enable. The chip's reference is outside the macro, and a wake that starts while it is still rising by more than about 5 mV over the 11 us between the second reset and path B's first window will leave a smaller error of the same kind.

Not run
-------

The sequencer in the project does not carry the mend (see Mend). The probes were run at typical only and without mismatch, at DC inputs of +80%, 0 and -80% of full scale (banks, banks_mend and rereset at +80% only). After the mend the function and wakeup benches were run at typical only, not at slow_cold or fast_hot. The benches that replay the recorded vectors (stopband, image, power, powerdown) were not rerun with the vectors rebuilt from the mended sequencer. The sequencer with cont = 0 has no burst or SLEEP state yet, so no run holds a wake that follows a SLEEP, and the figures for a later wake come from the second wake of the wakeup bench, whose vcm has settled.
