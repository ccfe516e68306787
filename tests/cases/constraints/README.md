Hand-written inputs for tests/test_constraints_bench.py (benches/constraints.py): `run/` is laid
out as a finished `flow/run.sh --constraints` folder, with made-up counts (not the results of a
run): nothing untimed at the slow corner, and at the fast corner sgn with no input delay and the
decision register's D pin unconstrained (the form that the planted fault's SDC gives, put at one
corner only so that the two corners are kept apart).
