# Sizing speed

`saa-size chopamp spec/chopamp.toml --kit sky130A --objective area` sizes the amplifier twice, once for the chopped offset and once for the raw offset alone. Since its operating points and loops are solved in batches (see the README, Speed), it gives the same devices, the same area and the same raw-offset sizing as commit 5c503c7 did, in about a tenth of the time on one core.

## Runs

| run | what | where |
|---|---|---|
| before, profile | `python -m cProfile -o sizing.prof -m saa_size.cli chopamp spec/chopamp.toml --kit sky130A --objective area --no-make` at commit 5c503c7 | one core of this 8-core machine, `taskset -c 7`, `OMP_NUM_THREADS=1` |
| after, profile | `make profile-sizing` at commit d555fd4 | `taskset -c 6` |
| benchmark | `saa-size chopamp` of commit 5c503c7 without cProfile under `/usr/bin/time` on `taskset -c 5`, while `python -m saa_size.benchmark time`, which `make bench-sizing` runs, of commit d555fd4 ran on `taskset -c 6` and `.ci/run` on `taskset -c 0,1` | the same machine, both sizings under the same load |

Both sizings wrote the same `cells` and the same raw-offset `cells` to `sizing.json`, compared key by key. The predicted figures agree to a few parts in a billion, for example a gain margin of 55.77764378 dB before and 55.77764349 dB after at `fast_hot_low_supply`, because the loops are now solved by decomposition (see the README, Speed).

The machine's times scatter by about 10% from run to run. Other runs of the sizing of 5c503c7 without cProfile took 538 s and 613 s, and other runs of the final sizing 54 s to 62 s.

## Figures

| figure | before | after |
|---|---|---|
| wall time without cProfile, in the benchmark run | 665 s | 55.8 s |
| wall time under cProfile | 962 s | 85.5 s |
| candidates tried (designs built for a choice and priced) | 9 316 | 9 316 |
| candidates judged | 7 886 | 7 246 |
| operating points solved | 221 676 | 111 900 |
| loops solved | 221 563 | 146 008 |
| single table lookups | 8 989 560 | 234 223, nearly all in the bias cell's bisection |
| batched table lookups | none | 46 218 |
| time per candidate tried, without cProfile | 71 ms | 6.0 ms |

The number of candidates tried is the search's own and did not change. Fewer are judged because a candidate that cannot win on area is no longer judged.

## Where the time goes

Before, by cumulative time under cProfile:

| function | calls | seconds |
|---|---|---|
| `Sizer.judge` | 7 886 | 529 |
| `core.operating_point` | 221 676 | 478 |
| `DeviceTable.at_density` | 7 209 130 | 371 |
| `core.loop` | 221 563 | 391 |
| `numpy.linalg.solve`, 301 frequencies a loop | 221 563 | 213 |
| `Sizer.tail_for_ugb` | 9 316 | 365 |

After:

| function | calls | seconds |
|---|---|---|
| `Sizer.prefetch`, the judged corners of all options as batches | 224 | 33.0 |
| `Sizer.tails_for_ugb`, all options of a group side by side | 227 | 31.5 |
| `core.loops`, of which `numpy.linalg.eig` 7.6 s | 1 038 | 26.2 |
| `core.operating_points` | 1 404 | 25.4 |
| `Sizer.judge` | 14 780 | 11.0 |
| `Sizer.area_of`, the footprint functions | 10 237 | 8.9 |
| `bias.operating_point`, the constant-gm cell at each corner | 34 | 5.3 |

The eigen-decomposition of the 16-node network is the largest single cost left. The bias cell's operating points are solved by nested bisection with single lookups, 34 times in a sizing, and corners that differ only in the passives or the drift share the diodes' gate voltages.

## Benchmark

`make bench-sizing` runs the sizing and one `chop` transient at tt on the committed netlists in the same run. The netlists of both commits are the same, so one transient serves both:

| figure | before | after |
|---|---|---|
| sizing | 665 s | 55.8 s |
| `chop` transient at tt | 15.0 s | 15.0 s |
| sizing over `chop` transient | 44.3 | 3.7 |
| candidates tried per second | 14.0 | 166.8 |

The sizing is 11.9 times faster in this run, and between 8.7 and 12.3 times over the scatter of the other runs.

## With the crossing grid

Since the tables hold every process at three temperatures, the sizer judges the sized design at all 38 crossings of the grid once the search ends, and holds the supply current at every crossing held. `make bench-sizing` at commit a7a63c2, on one core, read:

| figure | value |
|---|---|
| sizing | 61.8 s |
| `chop` transient at tt | 11.7 s |
| sizing over `chop` transient | 5.27 |
| candidates tried per second | 150.7 |

This is 1.11 times the 55.8 s of the benchmark above. Both sizings still hold the same cells. `saa-size chopamp --hold-misses`, which holds the crossings that each sizing misses in further rounds, took 5 min 16 s on one core while other runs shared the machine.
