* RC stage for the runner and cache tests
.subckt rc_stage in out
R1 in out 1k
C1 out 0 10f
.ends
