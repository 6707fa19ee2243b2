# Test cases

These are synthetic run folders for tests/test_curves.py, laid out as signoff leaves them. The channel and noise records, their run.sp lines and threshold/values.csv are written by make_cases.py, run from the project's root with `PYTHONPATH=. python3 tests/cases/make_cases.py`. threshold/config.toml is written by hand and names a yield_error row of the figure yield.error_mv, which the project's configuration does not have yet.

The channel record is sampled at 6.25 ns, not at the bench's 0.1 ns, to keep it small. Its AGC gate and swing are made up, so the curves drawn from it show the format only.
