# Working on alyon-tank

## House style
- One block a file: a hand-written SPICE subcircuit in spice/, a plain
  ngspice deck a bench in benches/, one short Magic script a drawn block in
  layout/.
- A netlist starts at its .subckt line: no header, no ruled lines.
- Comments are few and in lower case, most of them bare labels of two to
  five words beside the device they explain ("start-up gm at ss_hot"); a
  sentence only for a hazard, a workaround or an unusual value.
- History, derivations and scratch runs go to doc/failures.md, each with
  the run that showed it; not into netlists, decks or scripts.
- No machine paths, no reference to a file that is not in the repository.
- A figure in the documents names the run that made it.

## Sign-off
`signoff` judges the project; only SIGNOFF PASS is signed off. Its checks
are not written, wrapped or tested here. What is not met or not built yet
stands in signoff/pending with its reason. The locked limits
(signoff/alyon.limits.toml) are copied from the shared lock and never
edited.

## While designing
- `signoff sim signoff/alyon.toml BENCH --corner tt`: one bench, one corner.
- A deck run by hand needs the .spiceinit that signoff writes (kit notes).
- Layouts: `make layout` writes build/layout/; `signoff run
  signoff/vco_core.toml` and `signoff/var_net.toml` check each drawn block.
