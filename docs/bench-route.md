# Routing benchmark

Written by `make bench-route` at commit 3e5fb3d, 2026-12-20 16:58 UTC, on one core (`taskset -c 0`). Each flip-flop case is placed at its committed placement, its routing problem is built, and the search and acceptance run once. The goal is 60 s of search and acceptance a case. Times are wall-clock seconds of one run and vary from run to run; the rounds do not.

| case | sites | place | problem | search | rounds | acceptance | search and acceptance | goal | met1 tracks |
|---|---|---|---|---|---|---|---|---|---|
| ff_dffr | 20 | 0.3 | 1.5 | 8.1 | 82 | 0.2 | 8.3 | met | 1, 2, 3, 4, 5, 6, 7 |
| ff_dffsr | 26 | 0.5 | 2.0 | 11.3 | 70 | 0.2 | 11.5 | met | 1, 2, 3, 4, 5, 6, 7 |
