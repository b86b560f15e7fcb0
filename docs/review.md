# Design review table

One row for each finding of the design review of the plan ("Design review of the NATEP plan", DR1 to DR13).
Each row names the test or run that closes it and its state today.
A finding stays open until the named test or run exists and passes.

| finding | closed by | state |
|---|---|---|
| DR1 locked prims rows had no bench | `signoff run signoff/prims.toml` showing logic.worst_level_mv, pair.vos_abs_uv, pair.vos_uv and mirror.ratio_err_abs_pct measured | partly closed: benches/prims/logic.sp prints logic.worst_level_mv and the row is met at tt, ss, ff; the pair and mirror benches are not written (signoff/pending) |
| DR2 delay fault named the wrong gap row | the delay_min_l `[[fault]]` caught by spec:gap_clk_clkb; the schematic fault run recorded in the NOC issue's closing note | open: the NOC is not built |
| DR3 a ring added a second port on the same substrate | LVS of pair_gr built by the user's two commands; a test that a ring joining two different ports is refused | open: the ring primitive is not built |
| DR4 jitter sources sized at one corner and attached by schematic names | a test that a netlist missing one stage net gives a non-zero exit; the run log with NA per stage kind at each corner | open: the jitter bench is not built |
| DR5 the multiplier went in m only | tests/test_netlist.py requires mult equal to m on every kit device line; a test that the schematic pair's offset sigma lies within 25% of the kit's formula, with a deliberate-bug patch setting mult=1 that makes it fail | partly closed: the netlister test exists; the pair test waits for the pair |
| DR6 wildcard pending rows would hide a met row that breaks | tests/test_hygiene.py fails when signoff/pending holds a wildcard for an existing configuration | closed |
| DR7 a half-made Hdl21 venv went unnoticed | the hdl21-against-plain equivalence test; a test that `--netlister hdl21` with a broken venv exits 2 with one line | open: the Hdl21 netlister is not built |
| DR8 `natep signoff` could sign off a stale build | tests/test_natep_signoff.py: a copy with a broken generator gives a non-zero exit and no signoff run; tests/test_outputs.py: no half-written outputs | closed |
| DR9 one jitter run took about 20 minutes | the timed `signoff sim signoff/noc.toml jitter --corner ff` run in the jitter issue's closing note | open: the jitter bench is not built |
| DR10 CI overran 60 minutes on 2 cores | `taskset -c 0,1 make test` timed when the NOC's corners close, recorded here | open: the NOC is not built |
| DR11 the jitter row could fail CI at random | the jitter figures at each corner in the sign-off table; the hand estimate within a factor of 1.5 | open: the jitter bench is not built |
| DR12 the user's `natep sim` example overran a session | the example run as typed, its time in the README | open: `natep sim` is not built |
| DR13 GDS and waveforms were to be committed | tests/test_hygiene.py fails when `git ls-files` lists a GDS, .raw, .spef or .ext file | closed |
