Bootstrapped switch top plate below vdda at turn-off
====================================================

The switch lifts its gate from a boot capacitor whose top plate carries the wells of the recharge device, the lift device and the lift latch. At turn-off the first version grounded the bottom plate as soon as the input inverter switched, while the lift still tied the top plate to the gate and the cascode discharged both. The top plate therefore fell to the boot voltage and then further with the gate. In the function run at fast_hot it fell from 1.82 V to 0.81 V (0.51 V below vdda) for about 0.8 ns when the read switch of path A's bank 0 opened, the wells were forward-biased and the supply drew a 1.15 mA spike.

Grounding the bottom plate first cannot be made safe. The gate takes part of the boot charge at turn-on, so the boot voltage left on the capacitor is below vdda (about 0.8 vdda with 74 fF), and with the top plate floating the bottom plate's fall always pulls the top plate that far below vdda.

A redesigned switch (kept in the project's history as commit 7c3f6bb) turned off in this order:

1. The lift latch opens the lift. Its input (hold) is kicked down by the falling onp through a 6 fF capacitor and pulled down through a cascode while the gate-discharge sink is still high, so the lift's gate goes to the top plate while the gate is still boosted. The kick keeps hold within about vdd of the top plate.
2. The gate discharges through a cascode into an internal sink node, pulled down weakly and only after the slow rise of late, so the cascode never sees the boosted gate against ground. As the gate falls, the recharge device turns on and brings the top plate down to vdda.
3. The bottom plate is grounded last, through a long device gated by done (the sink is low), while the recharge device holds the top plate at vdda.

At turn-on its sink was taken to vdda, so the cascode precharges the gate from the supply and the top plate does not feed the gate alone. Its boot capacitor was 150 fF instead of 74 fF, which kept the top plate above vdda while closed with the input at vcm - 0.3 V, and its recharge device 2 um wide. It had 28 transistors against the first switch's 13.

Intermediate versions were run in scratch copies of the bootsw bench at typical before the one above:

- Hold pulled down through the same sink as the gate. The gate discharged together with hold, the lift opened late and the top plate fell 0.5 V below vdda again.
- Hold pulled down continuously and clamped to the bottom plate. The clamp drew the bottom plate down by 0.2 V before the lift opened, and the top plate followed.
- Hold pulled down only until onp fell. The pulse was too short at slow_cold and the latch did not flip.
- The sink left low while closed. The top plate fed the whole gate at turn-on and fell 0.25 V below vdda.
- Hold pulled down without the kick capacitor. The top plate stayed above vdda less 0.04 V, but stress reached 1.54 V at typical and 1.58 V at fast_hot.

Results
-------

From the bootsw bench (schematic) with the redesigned switch. Stress is the largest voltage between any two terminals of any device of the switch, the boot, kick and delay capacitors included, over the whole run. The top plate margin is the least top plate voltage less vdda after the first 100 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - ron_max_ohm
     - stress_max_v
     - limit (vdd + 0.1 V)
     - top_margin_v
     - turn_on_ns
   * - typical
     - 515.5
     - 1.330
     - 1.30
     - -0.035
     - 0.55
   * - slow_cold
     - 1195.7
     - 1.220
     - 1.18
     - -0.093
     - 1.13
   * - fast_hot
     - 368.9
     - 1.407
     - 1.42
     - -0.051
     - 0.30
   * - slow_cold, 85 C
     - 999.9
     - 1.219
     - 1.18
     - -0.048
     - 0.94
   * - fast_hot, vdd and vddd 1.08 V
     - 595.3
     - 1.158
     - 1.18
     - -0.020
     - 0.52
   * - fast_hot, -40 C
     - 327.9
     - 1.413
     - 1.42
     - -0.048
     - 0.32
   * - slow_cold, vdd and vddd 1.32 V
     - 442.6
     - 1.468
     - 1.42
     - -0.079
     - 0.54

The first version gave ron_max_ohm of 500.5, 1211.5 and 357.0, stress_max_v of 1.289, 1.247 and 1.398, and turn_on_ns of 0.40, 0.46 and 0.22 at typical, slow_cold and fast_hot in the same bench before its stress list was widened to the new devices. The least top plate margin comes at turn-on at slow_cold. Over turn-off alone it is -0.02 V to -0.05 V at the three corners in scratch runs of the same bench.

The bank testbench (schematic) is unchanged by the new switch within its own figures:

.. list-table::
   :header-rows: 1

   * - Run
     - read_ratio
     - droop_pct
     - offset_mv
   * - typical
     - 0.94723
     - 0.00010
     - -0.81
   * - slow_cold
     - 0.94710
     - 0.00005
     - -0.84
   * - fast_hot
     - 0.94724
     - 0.00085
     - -0.95
   * - slow_cold, 85 C
     - 0.94707
     - 0.00045
     - -0.80
   * - fast_hot, vdd and vddd 1.08 V
     - 0.94726
     - 0.00075
     - -0.88
   * - fast_hot, -40 C
     - 0.94735
     - 0.00015
     - -0.83
   * - slow_cold, vdd and vddd 1.32 V
     - 0.94706
     - 0.00005
     - -0.91

With the redesigned switch the stress limit was still exceeded at typical, slow_cold and its two crossings by 0.03 V to 0.05 V, for well under a nanosecond at turn-off, between the top plate and hold (the lift latch's pull-up) and across the hold cascode.

Probes
------

``benches/probes/bank_edges.sp`` runs the bank testbench's stimulus at fast_hot and reads the switches of bank 0 across the read-to-reset edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - first switch
     - new switch
   * - least top plate less vdda, read switch
     - -0.507 V
     - -0.019 V
   * - least top plate less vdda, reset switch
     - -0.001 V
     - -0.003 V
   * - largest supply current over the edge
     - 190 uA
     - 152 uA
   * - vcm over the edge
     - 0.59998 V to 0.59999 V
     - 0.59998 V to 0.59999 V
   * - least s0
     - -0.183 V
     - -0.183 V

Withdrawn
---------

The redesigned switch passed its own bench and bank bench at every corner and crossing, and the function run at typical (66.99 dB). In the whole macro it failed at power-up. A clean-clone CI run at reltol 1e-3 stopped the stopband, function and wakeup runs at slow_cold at 0.123 to 0.126 us, while vdda ramped through 0.5 V, and a stopband run at reltol 1e-4 stopped the same way at 0.160 us, each with a 1.25e-19 s timestep and trouble at vcm. At 1e-3 the image run of mismatch sample 1 also stopped at 1.30 us and the stopband run at typical at 161.7 us. A copy of the failing slow_cold deck with every node saved showed the reset switches' top plates at 0.16 V with vdda at 0.53 V just before the failure, which forward-biases the recharge device's source junction into its well by 0.37 V. Whether that junction or another node of the new switch stops the run was not traced further. The same deck with the first switch in its place ran past that point. No function run at fast_hot with the redesigned switch finished within its time limit, so it was never shown to mend that row either.

The macro therefore went back to the first switch's turn-off. These three designs (the first switch, the redesign without the kick capacitor, the redesign with it) are the recorded attempts at the switch's stress and at keeping its top plate at vdda.

Well switch
-----------

Each failure came where the top plate pulled a junction of its well forward (at the failing edge of the function run and during the supply ramp above), so the first switch was kept and its PMOS wells (recharge device, lift and lift pull-up) were moved from the top plate to a well node held at the higher of the top plate and vdda. One PMOS ties the well to the top plate while the top plate is above vdda, and one gated by the switch's gate ties it to vdda while the gate is low, so the well never floats while the switch is open. A first version gated the vdda device by the top plate, which left the well floating with the switch open (top plate at vdda), and the stopband run at typical stopped at 1.30 us, where WAKE closes all five reset switches at once.

With the well switch the top plate still falls 0.45 to 0.50 V below vdda at turn-off (bootsw bench, ``top_margin_v``), but no junction is forward-biased by it. The on-resistance rose to 541, 1436 and 375 ohm at typical, slow_cold and fast_hot (2 kohm target), and the largest device voltage is 1.290, 1.238 and 1.395 V, still over vdd + 0.1 V at slow_cold. The whole-macro results with this switch are those of the datasheet's CI run.
