# Performance

## Sweep

The default sweep holds 225 points: five beta values, one pu, five corners, three supplies and three temperatures. It was timed with `make sweep-timing` at commit 6b7d401 on a machine where `nproc` gives 8. The target runs the default sweep twice in one call, first with `-jobs 1` and then with the core count.

| run | wall time | time a point |
| --- | --- | --- |
| `mold sweep -jobs 1` | 316 s | 1.40 s |
| `mold sweep` (8 jobs) | 67 s | |
| ratio | 4.7 | |

Each corner is one deck, so at most five decks run at once whatever the core count. The ratio of 4.7 is close to that bound of 5, and the parallel run took 4 s longer than a fifth of the serial one.
