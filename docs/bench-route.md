# Routing benchmark

Written by `make bench-route` at commit 29a575d, 2026-12-20 21:15 UTC, on one core (`taskset -c 0`). Each flip-flop case is placed at its committed placement, its routing problem is built, and the search and acceptance run once. The goal is 60 s of search and acceptance a case. Times are wall-clock seconds of one run and vary from run to run; the rounds do not.

| case | sites | place | problem | search | rounds | acceptance | search and acceptance | goal | met1 tracks |
|---|---|---|---|---|---|---|---|---|---|
| ff_dffr | 22 | 0.3 | 1.6 | 19.7 | 144 | 0.2 | 19.9 | met | 1, 2, 3, 4, 5, 6, 7 |
| ff_dffsr | 26 | 0.4 | 2.2 | 9.4 | 39 | 0.2 | 9.6 | met | 1, 2, 3, 4, 5, 6, 7 |
