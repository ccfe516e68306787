Hand-written inputs for tests/test_flow_bench.py (benches/flow.py): `run/` is laid out as a
finished flow/run.sh folder, with made-up figures chosen unequal between the corners (not the
results of a flow run).
