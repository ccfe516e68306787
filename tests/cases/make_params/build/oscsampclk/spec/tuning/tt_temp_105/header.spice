* tt (hand-written test input: a run folder header)
.temp 105
.param vdd=0.7
