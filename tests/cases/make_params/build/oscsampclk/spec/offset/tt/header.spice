* tt (hand-written test input: a run folder header)
.temp 25
