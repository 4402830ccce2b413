# test

Text above the results.

<!-- begin generated table results (doc/tables.py, not yet generated) -->

| old | table |
|---|---|
| 1 | 2 |

<!-- end generated table results (doc/tables.py, not yet generated) -->

Text below the results.
