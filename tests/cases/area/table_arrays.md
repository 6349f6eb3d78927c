# Area table

| beta | pu | PG width, um | length, um | width, um | height, um | area, um2 |
| --- | --- | --- | --- | --- | --- | --- |
| 2 | 1 | 0.15 | 0.13 | 2.24 | 3.095 | 6.9328 |
| 3 | 1 | 0.15 | 0.13 | 2.24 | 3.245 | 7.2688 |

## Arrays

A table of another kind follows the bitcell's and ends it.

| array | bits | drawn, um | LEF, um | strap rows | drawn um2 a bit | LEF um2 a bit |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_array8 | 8 x 8 | 22.4 x 34.69 | 22.560 x 37.800 | 2 | 12.14 | 13.32 |
