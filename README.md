# Zelign

Zelign tells a sky130 design team how far a switching neighbour stretches or shrinks the delay of a net. For each aggressor-victim structure it estimates the worst-case (slow) and best-case (fast) delay at the near and far end of the victim line with the iterative method of "An Efficient Algorithm for Calculating the Worst-case Delay due to Crosstalk" (Sections 4.1 to 4.6), without simulating the nonlinear drivers. An ngspice alignment sweep of the whole transistor-level structure is the reference for every figure. The results are delivered as models that the flow reads, starting with an NLDM Liberty base library characterised from our own ngspice runs.

The design is in the architecture note and its design review. The notes under `doc/` cover our own decisions.

## Set-up and use

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make run` | creates the virtual environment and runs `zelign run configs/ci.toml`, the main job on the CI structures |
| `make test` | runs pytest, the main job and `signoff run signoff/zelign.toml` |

`make run` writes everything under `build/`. Its characterise stage writes the NLDM base library of the six drivers, `build/lib/tt/zelign_hd_tt.lib`, with the tables of every side state in `build/tt/arcs/`, the internal-node tables in `build/tt/internal/` and the output waveform tables in `build/tt/waveforms/`, and prints the transient count and wall time of each cell. `zelign characterise` runs that stage alone. The note "Base library" under `doc/` gives the method and the figures. Each stage reads and writes files there, and prints its wall time. The estimate stage runs our estimator (method `zelign`) and the method as the paper states it (method `paper`), and the summary in `build/tt/summary.txt` gives both against the reference for every structure, with the structures used for tuning apart from the others.

A structure names its victim's switching pin and, for a cell with more inputs, the level of each other input (`side`). The estimator takes all six drivers as victims and `inv_2` and `buf_8` as aggressors, and a structure whose quiet-victim glitch reaches VDD/2 is a functional noise failure with no delay. The note "Driver classes" under `doc/` gives the design and the figures of each class. The slow case of every class is a bench of the sign-off (`xtalk_CELL`). Of the fast benches (`xtalk_CELL_fast`) only that of `inv_2` is configured, since the fast case of the other five misses its bound. Each of those five stands on `signoff/pending` as `plan:benches:xtalk_CELL_fast` with its measured figures, and `zelign pending` fails once a class meets both fast rows while its bench is left out.

`zelign run` also checks the basis of the method. Theorem 1, its corollary and the inverse form run on linear networks, and the region experiment of Section 3.1 of the paper runs on the slow `inv_2` structures. `zelign superposition` runs those two stages alone. The note "Superposition basis" under `doc/` gives the method and the figures.

Every estimate runs twice, on its method's base time axis and on that axis with every interval halved. The refined run gives the delays that we judge and write. The change between the two runs, at the node where it is largest against its bound of 0.5 % or 0.5 ps, is the structure's refinement figure.

`zelign pending signoff/pending signoff/zelign.toml build/signoff.out`, which `.ci/run` calls after the sign-off, checks the pending list against the run. Each structure whose delay error or refinement figure misses its bound, or that lacks one of them, stands there as a row `plan:xtalk:STRUCTURE` with its measured errors and refinement figure. The command fails when a listed structure now meets every bound, when a row's text is not the measured one, or when a miss is not listed.

Estimates are cached under a key of the package source, the axis settings and every input, so that the sign-off benches read those of `zelign run`. The base and refined runs are two entries. The summary prints the refinement figure of every structure, and the benches print the largest one as `refinement_pct`. Both print `speed_ratio`, the median of the reference session time over the time of both estimate runs, and `iterations_p95`, the 95th percentile of the passes of step 6. `zelign profile STRUCTURE [--refine N]` runs one estimate under Python's profiler on the build of a `zelign run` and prints where its time goes. `zelign compare FIRST SECOND` compares every estimate delay of two build folders of the same structure set, both methods and both runs, prints the largest difference of each, and fails where one is over 0.05 ps or a run's status differs.

`zelign budget STRUCTURE... [--tuning]` runs the error budget by substitution on the build of a `zelign run`, on the structures named and with `--tuning` on every structure marked `tuning`. It runs a chain of linear ngspice decks (`decks/budget_*.sp`) through the cache, prints each link's delay at both nodes beside the reference, our estimate and the `paper` figure, and the share of each step of the chain by victim class and case, and writes them to `build/tt/budget/`. The note "Error budget" under `doc/` gives the design and the figures.

## Tools the project needs

- Python 3.11 with numpy, scipy, lmfit, matplotlib and liberty-parser (installed by `make`).
- A C compiler (`cc`), with which `make setup` builds `zelign/estimate/libvarying.so` from `zelign/estimate/varying.c`. It holds the estimator's interval-by-interval solve of the time-varying reduced models, the response of a reduced model to a PWL source, and the fitted device law with the Newton solve of the inner nodes of a stack, which the package loads with `ctypes`. In a timing run outside the repository on the development machine, that loop took 48 ns a sample compiled, 200 ns a sample as numpy operations on arrays of 12,600 samples, and 1.3 us a sample as the Python loop it replaced.
- ngspice 45, OpenSTA (`sta`), `openroad` and Yosys on the PATH.
- The sky130A kit under `$PDK_ROOT`.
- `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list `signoff/pending`, which says what is not met yet.

## Layout

| folder | content |
|---|---|
| `zelign/` | the package |
| `decks/` | ngspice deck templates |
| `configs/` | structure sets (`ci.toml`) |
| `signoff/` | sign-off configuration, the locked specification part, and the pending list |
| `lib/` | committed Liberty sample, generated by `zelign run` |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design notes and the design review table |
