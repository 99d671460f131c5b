# Logic bench: cocotb found no test in its case module

## What failed

The first run of the harness from a test script stopped with "No tests were discovered in any module: 'cases'", and the case left no result. The case file was `benches/logic/cases.py`.

## Cause

The script had `tests/` on the Python path, and `tests/cases/` (the folder of test inputs) has no `__init__.py`. Python took it as a namespace package named `cases`, which comes before a plain module of that name elsewhere on the path, so cocotb imported an empty package.

## Fix

The case module is `benches/logic/logic_cases.py`, a name that no folder of the project has. The runner also puts `benches/logic` and the project's root first on the path, since cocotb's runner hands its own `sys.path` to the simulator's Python.
