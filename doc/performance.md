# Performance

## Sweep

The default sweep holds 225 points: five beta values, one pu, five corners, three supplies and three temperatures. Each point gives four butterflies with the N-curve, the write trip, the saturation currents, two leakage operating points, the Qcrit bisection for two pulses, one write transient and the retention grid.

The sweep was timed with `make sweep-timing` at commit 85de096 on a machine where `nproc` gives 8. The target runs the default sweep twice in one call, first with `-jobs 1` and then with the core count. Both runs wrote the same 225 rows.

| run | wall time | time a point |
| --- | --- | --- |
| `mold sweep -jobs 1` | 2007 s | 8.9 s |
| `mold sweep` (8 jobs) | 432 s | |
| ratio | 4.6 | |

Each corner is one deck, so at most five decks run at once whatever the core count, and the slowest deck sets the wall time of the parallel run. The ratio of 4.6 is close to that bound of 5. During about 6 minutes of the serial run a `signoff run` and the unit tests worked on the seven other cores, held there with `taskset`, so the serial time may be slightly long.

An earlier timing run at commit 04f997a stopped on one point (ss, beta 3, 1.08 V, -40 C), where the 5/50 ps strike at 5.027 fC had not decided between holding and flipping within its 2 ns window. The Qcrit transient now runs for 5 ns.

The first timing at commit 6b7d401, before Qcrit, write, leakage and retention were added to each point, took 316 s with one job and 67 s with eight.
