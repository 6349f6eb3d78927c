# Monte Carlo of the bitcell

## Method

`mold mc` simulates one sizing at one corner, supply and temperature with the mismatch of the kit's statistical section for that corner. Each sample is one ngspice deck that loads the section once, holds the parameterised cell of the sweep and runs the hold and read butterflies and the write trip with the same analyses and the same measurement code as the sweep. The write trip of a sample is the smaller of its two sides, BL swept down with 1 on Q and BLB swept down with 1 on QB, as the SNM is the smaller lobe. The seed is an option of the deck, and ngspice draws the same mismatch again after every `alterparam` and `reset`, so that all three figures of a sample belong to one cell. This holds only for a seed that ngspice takes. It reads the seed as a signed 32-bit number and drops a larger one with a warning, after which it draws a new mismatch at every reset. The seed of `mold mc` therefore stops at 21473, and every warning of a dropped option fails the run. The test mc-reset-same-mismatch repeats a sample's analyses at the end of its deck and requires the same figures, and at commit 626575f the deck of that test, run by `ngspice -b` with its seed option removed, gave a read SNM of 204.6 mV first and 185.8 mV when repeated. Without the option ngspice picks a seed of its own on each run, so a repeat of that run gives another pair of figures, which differ from each other as these do. The option table and the output files are described in the README.

The deviation σ is taken with the divisor n − 1. The minimum is the smallest sample value, not a fitted tail.

## Results at the chosen sizing

`make mc-long` was run on a clean clone at commit e98ecc0. It simulated 400 samples of the chosen sizing (beta 3, pu 1, PG 0.15 um, length 0.13 um) at mos_tt_mismatch, 1.08 V, 27 C with seed 7.

| figure | mean (mV) | σ (mV) | mean − 3σ (mV) | minimum (mV) | sample of the minimum |
| --- | --- | --- | --- | --- | --- |
| read SNM | 221.72 | 10.62 | 189.86 | 185.32 | 103 |
| hold SNM | 435.74 | 6.38 | 416.59 | 418.16 | 240 |
| write trip | 310.66 | 25.51 | 234.13 | 222.62 | 294 |

The read and hold SNM are those of the run at commit d5ff4af to the last digit, since the seeds and the butterflies did not change. That run took the write trip on the BL side alone and gave 321.59 mV mean, 27.51 mV σ and 239.05 mV mean less 3σ. The weaker side lowers the mean by 10.9 mV and the mean less 3σ by 4.9 mV. The smallest trip, of sample 294, lies on the BL side and is unchanged.

The specification asks for a read SNM of at least 30 mV as mean less 3σ over 40 samples, and the 400 samples give 189.86 mV. The distribution of read SNM is skewed towards low values, because the SNM is the smaller of two lobes, each of which moves with the mismatch. The smallest of the 400 samples lies 3.43σ below the mean, where a normal distribution would put the expected smallest of 400 at about 3σ. The figure mean less 3σ is therefore not a bound on the weakest cell of a large array.

![Read SNM of 400 samples](mc_read_snm.svg)

`make mc` runs the first 40 of these samples. At commit e98ecc0 it gave a read SNM of 224.25 mV mean, 8.85 mV σ and 197.71 mV mean less 3σ, and a write trip of 305.96 mV mean, 25.47 mV σ and 229.56 mV mean less 3σ. The histogram is drawn with gnuplot by `make plots` from the results of a run of 400 samples, with the mean, the mean less 3σ and the specification's limit marked, and its caption names that run.

## Comparison with signoff

The read SNM of `mold mc` at the chosen sizing is compared once with a second simulation, `signoff sim signoff/sram6t.toml snm --schematic --samples 40`, which draws its own 40 samples with its own seeds at tt, 1.08 V, 27 C. Both σ are taken with the divisor n − 1 from the 40 values of each run. The two runs agree when both tests below hold.

| quantity | tolerance | reason |
| --- | --- | --- |
| mean | the means differ by at most 0.7 σ of the signoff run | two means of 40 independent samples differ with a standard deviation of σ √(2/40) = 0.22 σ, and 0.7 σ is about three of these |
| σ | the ratio of mold's σ to signoff's lies between 0.62 and 1.62 | the logarithm of the ratio of two σ from 40 samples has a standard deviation of about 1/√39 = 0.16, and e to the power ±3 × 0.16 gives these bounds |

A factor of 2 in σ falls outside the ratio bounds, and a run without mismatch gives a σ near zero, which falls outside them too.

Both runs were made on a clean clone at commit d5ff4af. signoff took seeds 1 to 40, mold the seeds 700001 to 700040 of `make mc`. The hold SNM, which the same signoff command prints, is given beside the read SNM.

| figure | run | mean (mV) | σ (mV) | mean − 3σ (mV) |
| --- | --- | --- | --- | --- |
| read SNM | `make mc` | 224.25 | 8.85 | 197.71 |
| read SNM | signoff sim, 40 samples | 219.10 | 12.45 | 181.75 |
| hold SNM | `make mc` | 434.59 | 6.77 | 414.27 |
| hold SNM | signoff sim, 40 samples | 436.12 | 6.50 | 416.62 |

The read SNM means differ by 5.15 mV, which is 0.41 σ of the signoff run and within 0.7 σ. The ratio of the σ is 0.71, within 0.62 to 1.62. Both tests hold, so the two runs agree. The hold SNM differs by 0.24 σ in the mean, with a σ ratio of 1.04.

The σ ratio of 0.71 lies near the lower bound, so larger runs were compared as well. `signoff sim signoff/sram6t.toml snm --schematic --corner tt_1v08 --samples 300` at commit 82cace4, whose cell and benches are those of d5ff4af, gave a read SNM of 220.70 mV mean and 11.31 mV σ. Against the 400 samples of `make mc-long` (221.72 mV and 10.62 mV) the means differ by 1.02 mV and the σ ratio is 0.94, so the low ratio at 40 samples is the scatter of small runs.

## Write trip of one sample

The write trip over mismatch is not simulated by signoff. The test mc-trip-transient in tests/mc.test takes the sample with the lowest write trip of an 8-sample run at beta 2 and runs its own deck again, with the same seed and a wordline pulse of 5 ns. Each bit line in turn is held 20 mV above and below that side's trip, with 1 stored on the node beside it. The deck's DC sweeps first repeat both trips exactly, which shows that the transients see the same mismatch. The cell must hold above and flip below on each side, and the sample's trip must be the smaller side's. In the test's 8-sample run, `bin/mold mc -beta 2 -runs 8 -seed 7` at commit e98ecc0, the sample is number 8, whose trip of 289.6 mV lies on the BLB side, 44 mV below its BL side's 333.6 mV and 57 mV below the nominal 346.6 mV. On the BL side alone, as before that commit, the lowest sample of the run was number 5 at 322.6 mV, whose BLB side trips at 290.6 mV.
