Memory of the model's characterisation session
==============================================

The model bench makes every block run of a sample in one ngspice session, about 76 operating points with their AC analyses. ngspice keeps a plot of every node for each analysis, so the session grew to 3.0 GB of resident memory at typical. CI starts up to eight samples at once on a machine of 24 GB, beside the whole-macro runs, so the sign-off run would have run out of memory.

The control script now destroys each plot once its vectors are written. The session peaks at 0.11 GB, takes about a quarter less time, and writes the same data (the characterisation files and the rejection of 45.21 dB at typical were unchanged). Figures from ``signoff sim`` of the model bench at typical, and from the session's deck rerun alone under ``/usr/bin/time``.
