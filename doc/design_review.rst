Design review
=============

The architecture was reviewed before design work by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the sequencer's state sequences and the CPU time of the longest run. Each finding below is a failing case of the original plan, the fix now in the design, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A window optimised from 95 kHz kept 44.1 dB after 8-bit rounding, and the stopband budget then summed to -39.3 dB.
     - serious
     - Band edge at 100 kHz, LP bound 47.4 dB, 46.7 dB after a rounding search. Budget restated to -42.0 dB.
     - ``tests/test_window.py`` asserts the rounded table's rejection; stopband_model
   * - 2
     - The first frame strobes banks without a complete window (path B bank 1 at n = 54 holds half a window).
     - serious
     - Strobes at n = 4 and 54 of the first frame are suppressed.
     - wakeup bench; logic_bench (the first frame's suppressed strobes)
   * - 3
     - Stale charge survives OFF and reset, up to 83% of a window after en falls mid-window.
     - serious
     - WAKE resets all four banks and out; en falling or reset leads through OFF and WAKE.
     - wakeup bench, whose second wake follows en dropped mid-window; logic_bench (en falling in every clock of a frame, rst_n asserted in every state)
   * - 4
     - Reset and int closed together in WAKE leave the amplifier open loop, so the first sample errs by about 1%.
     - serious
     - Reset with int open for 4 clocks, then the amplifier follows vcm through the zero-charge bank 1.
     - wakeup bench at +80% and -80% of full scale
   * - 5
     - Long NMOS gate pulls alone leak 165 to 264 nA at 85 C, and a start-up injector fights the pd pull.
     - serious
     - pd opens a series device in every branch, start-up included.
     - powerdown bench; startup bench prints the bias block's off current
   * - 6
     - The integrator's virtual ground compresses the ladder current by 1.9% at code 255 with 3 MHz of GBW.
     - serious
     - GBW of 6 MHz or more. The model takes per-code conductance from the ladder, amplifier and bank together.
     - ota bench (GBW); agreement and stopband_model
   * - 7
     - 100 kHz sat on a steep slope near a null, so any unmodelled residual broke the agreement row.
     - serious
     - 100 kHz is now the band edge. The model carries vg compression, ladder conductance and coupling through vin.
     - agreement
   * - 8
     - The CPU budget was three times low for 400 to 550 PSP devices.
     - serious
     - Image cut to 6 samples of 110 us, minutes set per bench, CPU seconds a clock measured on the first whole-macro deck.
     - CPU figures in the datasheet; the CI duration
   * - 9
     - Gain rises 17.6% at slow_cold, so full scale drives the amplifier past its budgeted swing.
     - serious
     - Amplifier designed for vcm +/- 0.28 V at slow_cold. Full-scale tones in the stopband bench exercise the swing.
     - stopband and function at slow_cold
   * - 10
     - The plan read the wrong plate, which made the channel inverting.
     - minor
     - Plates named by role. The vg plate is read onto out, so the channel is non-inverting.
     - function bench prints the signed gain (``gain_vv``)
   * - 11
     - The planted ladder fault moved the model only for bits 4 to 7, and a drawn ladder hides schematic slips from the model.
     - serious
     - The model-moving fault crosses code bits 7 and 6 at the ladder in the path netlist.
     - fault crossed_code_bits on model_nominal, the model at each corner without mismatch
   * - 12
     - Make-before-break with 2 ns of control skew shares charge between banks and between out reset and a read.
     - serious
     - Break-before-make inside the bank across both banks of a path, and inside the core between orst and every read.
     - image bench; a recorded run with 2 ns of skew (``make recorded``, one of its three runs stops, listed in ``signoff/pending``)
   * - 13
     - Control bits decoded from a counter can glitch.
     - serious
     - Every control bit comes straight from a flip-flop.
     - the flow bench traces each control output of the synthesised and the routed netlist to a flip-flop's Q (row flow_unregistered_outputs); a register that resets to 1 is mapped onto a flip-flop with a preset, so pd comes from a Q as well
   * - 14
     - The start-up row passed a start-up branch that never turns off.
     - serious
     - Start-up time runs until the start-up branch carries under 1% of the bias current. A 1 ms ramp is added.
     - startup bench
   * - 15
     - The stability bench had no DC operating point and never varied the output level.
     - serious
     - A large inductor closes DC, Tian's probe breaks the loop, codes 0, table[1] and 255 and outputs at vcm and +/- 0.27 V.
     - stability bench
   * - 16
     - A bench vcm of 1 kohm and 100 nF settles over 100 us, so the first sample reads 0.25% low.
     - minor
     - Bench vcm is 0.6 V behind 100 ohm with 10 nF.
     - wakeup bench
   * - 17
     - The wake-up criterion had no reference or level.
     - serious
     - abs(first - final) <= 0.005 abs(final - vcm) at +80% and -80% of full scale, final from later samples of the same bank.
     - wakeup bench
   * - 18
     - Transmission gates at vcm have a dead zone at slow_cold with short NMOS.
     - serious
     - Gates at vcm use L of 0.3 um or more, width set at slow_cold. The oa gate is sized for the swing.
     - ladder bench at slow_cold; stability; active_power
   * - 19
     - rppd end capacitance at 1 um width drops the window to 41.2 dB near 4.5 MHz.
     - serious
     - Ladder units 0.5 um wide.
     - stopband on the extracted ladder; stopband_model
   * - 20
     - Read and strobe ended on the same edge.
     - minor
     - The read lasts one clock past the strobe.
     - function and stopband benches
   * - 21
     - vddd below vdda makes the analog blocks' input inverters leak.
     - minor
     - vddd and vdda come from one regulator, within 50 mV.
     - a recorded run with vddd 60 mV low (``make recorded``, its power run stops, listed in ``signoff/pending``)
   * - 22
     - A bootstrapped switch held on through OFF loses its boost.
     - minor
     - Bootstrapped switches are off whenever idle.
     - wakeup bench (first read after each wake)
   * - 23
     - Asynchronous en and rst_n, a burst counter compared for equality, and overload of one path moving vin for the other.
     - minor
     - Two-flop synchronisers, a burst end compared with at least, overload recovery recorded.
     - logic_bench (en, rst_n and cont in every state, a whole burst of 16 and the 5000-clock period); a recorded run at 150% of full scale (``make recorded``)
   * - 24
     - The sequencer fault is seen only if the logic bench derives path B's code itself.
     - minor
     - The bench computes expected codes from the frame count.
     - fault sequencer_offset, caught by logic_bench (904 failed checks)
   * - 25
     - 200 kohm ladder units delay the low legs and cost 1.4 to 1.9 dB near 2.1 MHz.
     - serious
     - Ladder units of 100 kohm at 0.5 um, banks of 21 pF.
     - stopband_model; stopband on the extracted ladder
   * - 26
     - The sequencer in d_cosim costs 1.2 to 1.5 s a clock, so the longest run nears 30 minutes.
     - serious
     - The sequencer runs live in function and wakeup. The other whole-macro benches replay its recorded output vector.
     - CPU seconds a clock of each drive, recorded in the datasheet
   * - 27
     - The transistor row's tones miss the window's worst points near 139 kHz, 1.07 MHz and 2.1 MHz.
     - minor
     - None in the row. The model row covers the whole band.
     - stopband_model

Review of the first landed circuit
----------------------------------

The landed schematic macro was reviewed a second time from its netlists, benches and waveforms, with a clean-clone CI run and fast_hot runs of the function deck around its failing edge.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A clean-clone CI took 71 minutes on 8 cores and 22,900 s of CPU, too long for a machine with two cores.
     - serious
     - Replays without a clock source, which carried no signal into the macro but cost about a fifth of a replayed run in breakpoints, and a wake-up record that ends at the first bank's second read. Trapezoidal integration at reltol 1e-3 and gear at reltol 1e-3 each stopped stopband or image runs with the timestep failure of finding 29 (failure note on the transient tolerance), so CI stays at reltol 1e-4 and above its CPU budget after three recorded attempts (listed in ``signoff/pending``).
     - CI's CPU seconds and duration, recorded in the datasheet with each bench's cost
   * - 29
     - The function run at fast_hot stopped at 32.5 us with a 1e-19 s timestep at a bank reset.
     - serious
     - The bootstrapped switch's PMOS wells moved from its top plate to the higher of the top plate and vdda, so its fall forward-biases no junction. Short runs at fast_hot pass the failing edge. A redesign of the whole switch was tried first and withdrawn. Simulator tolerances are the same in every bench and at every corner.
     - function at every corner
   * - 30
     - vg jumps at each code change and at a bank swap, and whether this is a gain error or an offset was not shown.
     - minor
     - Measured at slow_cold. The settling is an offset (0.04% of a window's charge). The static vg at full code is a code-dependent gain error of 2.0% that the model carries per code.
     - vg probe run (``make probes``); stopband_model and agreement
   * - 31
     - The schematic lost 6 to 8 dB at 1.5 MHz against the ideal staircase with no mechanism named.
     - minor
     - Found to be the ladder's own RC lag, set by the capacitance of the series dummies (about 9.4 ns from bit to bit). The model carries each bit's complex current.
     - ladder_ac and ladder_tone probe runs; stopband on the extracted ladder; stopband_model
   * - 32
     - wakeup printed 31.75 us at every corner, so its margin to the 0.5% bound was not seen.
     - minor
     - The wakeup bench prints each wake's first valid sample error as a share of the bound.
     - wakeup
   * - 33
     - At fast_hot the read switch's boot capacitor top plate fell 0.51 V below vdda at turn-off, forward-biasing the PMOS wells on it.
     - serious
     - The fall itself is not mended: a redesign that held the top plate within 0.05 V of vdda stopped the whole-macro runs at power-up at slow_cold and was withdrawn. The wells on the top plate now sit on the higher of the top plate and vdda, so the fall forward-biases no junction. The bootsw bench prints the top plate margin (listed in ``signoff/pending``).
     - bootsw at every corner (``top_margin_v``); function at fast_hot
   * - 34
     - The integrator loop's gain is 43.6 to 50 dB, not the 60 dB planned, so the integrator leaks at the ends of the swing.
     - minor
     - Not recovered. The stability bench prints the loop gain at every corner and crossing. The recorded function run at ss, 1.08 V and 85 C gives 57.62 dB, within the spread of the three corners.
     - stability (``loop_gain_db``); recorded function run at ss, 1.08 V, 85 C

Review of the corners and ladder landing
----------------------------------------

The landed macro, with schematic blocks and the extracted ladder, was reviewed again from its netlists, benches and pending list, a profile of the function deck, the stopband deck's first windows at reltol 1e-3, 1e-4 and 1e-5, the ladder alone at zero input, and path A's bank edges.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - At zero input the held sample sits 38.5 mV above vcm at typical, about 19% of the output range, and no figure named it. The ladder's steering gates put 0.98 pC a window into vg, rectified because a leg's share reaches vg only while it is steered there.
     - serious
     - The stopband bench prints each bank's zero-input output at every corner, and the datasheet gives them with the mechanism. Halving the offset is left to a later revision.
     - stopband (``offset_a0_mv`` to ``offset_b1_mv``); datasheet
   * - 36
     - No figure had been shown converged in the transient tolerance. At reltol 1e-3 the offset came out 23% low and image runs stopped.
     - serious
     - Sign-off stays at reltol 1e-4 with gear. The stopband and function decks run at typical at reltol 1e-5 outside CI, and the datasheet gives how far each figure moves.
     - ``make convergence`` (recorded run)
   * - 37
     - Runs start in the order of the rows, and the 2,700 s function runs started after the shorter rows, so the cores idled at the end of CI.
     - serious
     - The rows stand longest first, the logic and flow beside the long runs, the model's short runs last, and the ladder's configuration runs beside the macro's.
     - CI's duration and CPU, recorded in the datasheet
   * - 38
     - function printed 57.6 dB because the first sample of each path after a wake errs by 0.2 to 0.3%. From the third sample on the same run gives 76.5 dB.
     - serious
     - The cause, bank 0 reset while vcm still rises after the supply and path A's first swap without its code edge, is found from runs and written in the note on the first window after a wake. The function bench prints the SNDR from the third sample on as well. A mend in the wake sequence gave 75.29 dB at typical but stopped two replayed benches in the solver, so it was withdrawn and is listed in ``signoff/pending``.
     - function (``sndr_db`` and ``sndr_settled_db``); wakeup (each wake's first-sample error)

Review of the model plan
------------------------

The model, its cost and the remaining work were reviewed by reading and with small numeric checks on the committed window table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - With bit b delayed by (7 - b) times 9.4 ns the committed table's worst point moves from 112 kHz (46.94 dB) to 2.09 MHz at 45.06 dB, 44.45 dB with 10.9 ns, so the 45 dB stretch misses.
     - minor
     - Budget restated to -40.8 dB. The 40 dB model row holds with about 4.5 dB to spare, and the stretch is printed with its figure.
     - stopband_model and its stretch; model_nominal
   * - 40
     - The agreement row has a lone max in dB, so a model 3.5 dB below the transistors would print a negative figure and pass.
     - serious
     - The bench prints the magnitude of model less transistors as ``delta_100k_db`` and the signed difference under its own name.
     - agreement; ``tests/test_agreement.py`` with unequal values in both orders
   * - 41
     - When en falls or rst_n is asserted in a strobe clock, the read ends on the ADC's sampling edge.
     - minor
     - When en falls in a strobe clock, the read and sample_id hold one more clock before OFF. rst_n is asynchronous and still ends the read at once, so a sample in whose strobe clock rst_n is asserted must be discarded (datasheet, integration notes).
     - logic_bench (en falling in every clock of a frame)
   * - 42
     - cont is not synchronised, so a change at the RUN or SLEEP decision can split pd and int from the state for a clock.
     - minor
     - A two-flop synchroniser on cont.
     - logic_bench (cont moved in every state and 1 ps either side of the decision edge)
   * - 43
     - At the slower recorded costs the model, the agreement run and the flow bring CI to 97 to 119 minutes.
     - serious
     - Model samples of about a minute from .op, .ac and .dc in one session, the flow and logic rows ahead of the model's, and the ladder's configuration beside the macro's. CI is held to 90 minutes on eight cores.
     - CI's duration and CPU, recorded in the datasheet
   * - 44
     - The agreement's replayed transistor run costs 1,530 to 1,830 s at the recorded rates, so a 30-minute limit would time it out.
     - minor
     - The bench's limit is set from 2.7 s a clock plus the block runs.
     - agreement's recorded CPU

Found in the design work
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The bench held vcm at 0.6 V from time zero while vdda ramped from 0 V, so PMOS drains at vcm were forward-biased against unpowered wells and the bank plates were left at 0.63 to 0.65 V in power-down, a state the chip never sees because its reference runs from the same supply. Image sample 6 stopped at the wake edge in that state.
     - minor
     - The bench's reference rises with vdda. One reference, ``benches/reference.inc``, serves the whole-macro benches and the startup, ota and stability benches, so the startup bench's supply ramps also bring vcm up with the supply. The plates now sit at 0.06 V (oa) and 0.30 V (vg) in power-down, and image sample 6 ran to the end in CI. What the stop depends on is in the failure note on the transient tolerance. The first sample of the first wake after power-up, path A's bank 0, then uses 39% to 59% of the 0.5% bound against 4% to 30% for the second wake.
     - every whole-macro bench, startup, ota and stability; wakeup prints wake1_first_share
   * - 46
     - en raised as vdda reached its value put both first samples outside the 0.5% bound at -80%, fast_hot.
     - minor
     - Datasheet: en once vcm has settled, 10 us after vdda.
     - no bench; the runs in the datasheet's Integration notes
