Model samples whose operating points did not converge
=====================================================

In the clean-clone CI run of commit 21d9ea3 two of the model bench's 48 mismatch samples gave no value. At fast_hot sample 7 an AC operating point of the characterisation failed (gmin and source stepping failed, and the transient operating point stopped with a timestep too small), after the amplifier's nulling resistor in path B was driven past its model's voltage range in the Newton iterations. At slow_cold sample 11 gmin and source stepping failed at most codes, each operating point fell back to a transient one, and the session ran past the bench's 10 minutes after 44 of its 56 codes. The other 46 samples and the three nominal runs converged and met the 40 dB row.

The cause is not traced. One candidate: the starting values come from the operating point of a separate first session, whose deck differs from the characterisation deck, so its mismatch draw differs from the sample's own and its node voltages can lie far from the sample's solution. A rerun of the fast_hot sample 7 deck without those starting values was far slower (two analyses in 73 s of CPU, beside a CI run) and was stopped long before the 52nd analysis, where the original failed, so it settles nothing. The row stopband_model is listed in ``signoff/pending`` with the figures of the 46 samples until the characterisation converges in every sample.
