* tt (hand-written test input: a run folder header)
.temp -40
.param vdd=0.7
