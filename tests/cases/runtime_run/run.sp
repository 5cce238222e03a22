* function at tt, 1.2 V, 27 C
.control
tran 100n 200u
rusage all
.endc
.end
