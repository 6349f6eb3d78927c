# Monte Carlo of the bitcell

## Comparison with signoff

The read SNM of `mold mc` at the chosen sizing is compared once with a second simulation, `signoff sim signoff/sram6t.toml snm --schematic --samples 40`, which draws its own 40 samples with its own seeds at tt, 1.08 V, 27 C. Both σ are taken with the divisor n − 1 from the 40 values of each run. The two runs agree when both tests below hold.

| quantity | tolerance | reason |
| --- | --- | --- |
| mean | the means differ by at most 0.7 σ of the signoff run | two means of 40 independent samples differ with a standard deviation of σ √(2/40) = 0.22 σ, and 0.7 σ is about three of these |
| σ | the ratio of mold's σ to signoff's lies between 0.62 and 1.62 | the logarithm of the ratio of two σ from 40 samples has a standard deviation of about 1/√39 = 0.16, and e to the power ±3 × 0.16 gives these bounds |

A factor of 2 in σ falls outside the ratio bounds, and a run without mismatch gives a σ near zero, which falls outside them too.
