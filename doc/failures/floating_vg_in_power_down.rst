Floating vg in power-down
=========================

The first powerdown run took more than eight minutes for 30 us of simulated time, against about a minute expected. With pd asserted every int switch and every ladder leg to vg is open, so vg was held only by the amplifier's gates and junction leakage. It came out of the supply ramp near vdda and leaked down by about 40 mV/us. Near 1.0 V the parked input pair began to turn on, and the simulator took a thousand time points a microsecond from there on.

The amplifier now parks its inverting input on its non-inverting input (vcm) through a small transmission gate while pd is asserted. vg no longer floats, and the gate is open and at vcm on both sides while the amplifier runs, so it adds only its junction leakage to vg.
