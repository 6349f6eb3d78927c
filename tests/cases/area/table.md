# Area table

| beta | pu | PG width, um | length, um | width, um | height, um | area, um2 |
| --- | --- | --- | --- | --- | --- | --- |
| 2 | 1 | 0.15 | 0.13 | 2.24 | 3.095 | 6.9328 |
| 3 | 1 | 0.15 | 0.13 | 2.24 | 3.245 | 7.2688 |
