pd behind an inverter in the synthesised sequencer
==================================================

The first pass of the sequencer through the stock flow gave a netlist in which pd, the one control output that resets to 1, was the output of an inverter after a flip-flop with an asynchronous reset. The kit has no flip-flop with an asynchronous set alone, and the flow's own flip-flop mapping makes a register that resets to 1 from a reset flip-flop holding the inverted value. The inverter cannot glitch on its own, but every control bit must come straight from a flip-flop so that no gate stands between the clock edge and the analog blocks, and the flow's netlist check counted pd as unregistered.

The flow now maps registers that reset to 1 onto ``sg13g2_sdfbbp_1`` with its scan input held off and its preset driven by the reset (``flow/dff_map.v``), so pd comes from a Q. The flow bench traces all 34 control bits to a Q in the synthesised and the routed netlist, and its row flow_unregistered_outputs holds them at 0.
