# make model-cases: each corner's run emptied the last one's parameter set

`make model-cases` read the parameter sets of tt, ss and ff from `build/signoff/rxpll.sim.model/spec/model/`, but every `signoff sim` run empties that folder first, so after three runs only the last corner's file was there and the target stopped on the missing ones. The parameter sets in `tests/cases/` were remade by copying each corner's file out by hand after its run.

The target now runs the model bench one corner at a time and copies that corner's parameter set into `tests/cases/` (`python3 -m rxpll.model.cases ... CORNER`) before the next run starts.
