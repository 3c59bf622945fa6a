# Logic bench over its CPU budget

The logic bench took 2.18 CPU minutes on the 19 cases (`make logic`, commit 7119bb2), above its
2-minute budget. The run itself took 7.0 s of CPU, and the Verilator build with the C++ at -O2
took 106 s, most of it in the two files that hold the bench's and the model's tasks.

Each attempt below was measured on the same sources, on a machine shared with other runs, so the
figures move by up to 30 % from one build to the next.

| C++ options                                | Build CPU | Run CPU |
|--------------------------------------------|-----------|---------|
| -O2                                        | 106 s     | 7.0 s   |
| -O1                                        | 68 to 89 s | 7.2 to 8.5 s |
| -O0                                        | 32 s      | 58 s    |
| -O1, Verilator library at -O0              | 65 s      | 16.5 s  |
| -O1, one file for all the code             | 126 s     | 8.8 s   |
| -Og                                        | 58 s      | 12.8 s  |

The bench now builds at -Og, which gave the least total in the same session as the -O1 build of
89 s.
