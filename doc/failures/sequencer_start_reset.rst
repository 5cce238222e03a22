Sequencer reset at time zero
============================

The first recorder held rst_n low from time zero with an explicit transition, so its recording showed pd asserted from 0 ns. In ngspice the d_cosim instance receives no rst_n edge at time zero, and the live sequencer only entered reset at the first clock edge (100 ns), with every output low until then. The replayed vectors therefore disagreed with the live bridges for the first 100 ns. The recorder now starts rst_n low without an edge, exactly like the live run, and eisfir/vectors.py holds every output low until the first recorded vector. Benches that need pd asserted from time zero must start after the first clock edge.
