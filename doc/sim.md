# natep sim

`natep sim` characterises a block over corners, temperatures and device mismatch. It reads the block's sign-off configuration (signoff/BLOCK.toml and the limits file it includes) and runs the same decks on the same kit files as `signoff sim`, but it judges nothing. Use it to see spreads and trends, and use `signoff` to sign off.

You run it from the project's root:

    natep sim noc --corners tt,ss,ff --temps -40,27,125 --mc 40 --seed 11 --jobs 4

## How a run is made

One ngspice process is started for every corner and bench, so the kit is loaded once per process. The deck of a process contains the kit section that signoff uses for that corner (the `_mm` section when `--mc` is above 0), the corner's passive files, `vdd` and parameters, the schematic of every cell in `[library]`, and the netlist part of the bench. Its `.control` block loops over the temperatures and, inside that, over the samples. Each run draws its mismatch with `setseed`, `alterparam` and `reset` in that order, sets the temperature with `option temp`, and then runs the bench's own control lines.

Sample k (counting from 1) uses the ngspice seed `--seed` + k. With `--seed 0`, sample k is the same draw as signoff's sample k. `--mc 0` runs the nominal case only, which is written as sample 0.

The bench's control lines are changed in three ways before they run:

- `write`, `wrdata` and echo or print lines redirected to a file are dropped.
- `quit 1` (any status other than 0) marks the sample as failed and ends it, and a bare `quit` ends it.
- A bench that uses `alterparam` or `reset` itself, or sets `.temp`, is refused.

A figure is a line of the form `echo NAME = $&VALUE` in the bench. A bench given by `command`, and a bench whose figures come only from its `post` script, are not run, and the summary names them.

Each process uses one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`), and up to `--jobs` processes run at once (default: the core count).

## Options

| Option | Default | Meaning |
|---|---|---|
| `--corners` | all corners | corner names from the limits file, with commas between them |
| `--temps` | each corner's own | temperatures in C, with commas between them |
| `--mc` | 0 | mismatch samples per corner and temperature |
| `--seed` | 1 | sample k uses seed `--seed` + k |
| `--jobs` | core count | ngspice processes at a time |
| `--bench` | all benches with a deck | benches to run, with commas between them |
| `--extracted` | off | run the extracted netlist in place of the schematic |

An unknown block, corner or bench, a number that cannot be read, or a missing schematic or deck stops the command with one line on stderr and exit status 2, before anything runs.

With `--extracted`, the decks include build/extracted/BLOCK.spice, which `signoff extract signoff/BLOCK.toml BLOCK` writes, in place of the block's schematic, and the folder name of the run ends in `-extracted`. That netlist is refused in the same way when it is missing, older than build/BLOCK/BLOCK.gds, unreadable, or without a subcircuit BLOCK that has the schematic's ports. Every instance in it with `m` above 1 is written once per copy, because ngspice gives all copies of one instance a single mismatch draw and the kit scales that draw by `mult` only.

## Output

The results are written to build/sim/BLOCK/RUN/, where RUN is made from the arguments (for example `tt,ss,ff-temps_m40,27,125-mc40-seed11`), so the same command always writes the same folder.

| File | Contents |
|---|---|
| values.csv | a row for each corner, temperature, sample, bench and figure, sorted |
| summary.md | min, mean, sigma and max of each figure per corner and per temperature, error counts, the processes and their times |
| hist_BENCH_FIGURE_CORNER.png | histogram of the samples, one outline per temperature (with `--mc` above 0 only) |
| temp_BENCH_FIGURE.png | the figure against temperature, one line per corner |
| work/CORNER_BENCH/ | the deck, start-up file and ngspice log of each process |

The columns of values.csv are corner, temp, sample, bench, figure, value and status. Its first line names the generator and the command, and its second the netlist that ran (for example `# netlist: extracted build/extracted/noc.spice`). Two runs of the same command give byte-identical files.

The command prints the planned runs and an estimate in core-minutes before it starts, then the count of finished runs, and at the end the wall time, the ngspice CPU time and the output folder. The estimate comes from the table of measured seconds per run in natep/sim/cost.py. A bench that is missing from that table is left out of the estimate, and the command says so. Runs on the extracted netlist are left out in the same way, because its RC network makes them many times longer (207 s against 13.5 s for a tran run of the NOC at tt, on a layout still being drawn).

## Failed runs

A run whose analysis or measure fails, or whose bench quits, gives rows with status `error` and an empty value for all figures of that run. The value of an earlier sample cannot be carried over, because the vectors of each run are destroyed before the next one starts. A run that prints an ngspice error line is treated the same way. The summary lists each failed run with its reason.

A process that crashes gives error rows for every run it did not finish. A process is killed after 300 s for each of its planned runs (1800 s on the extracted netlist), and the runs it did not finish become error rows in the same way.

The exit status is 0 when every row holds a value, 1 when any row is an error, and 2 for a refusal.
