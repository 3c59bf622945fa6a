# Settling run at the default time-step tolerance

ngspice lowers trtol from 7 to 1 for a whole deck that holds an XSPICE device, and the settling
deck holds one in the fitted oscillator alone. The settling run was tried with `set xtrtol=7`,
which restores the default, together with a step cap of 497 ps in place of 193 ps
(`TODLC_CORNER=tt python3 benches/lock.py` on commit 7119bb2 with the change, schematic).

On a 0.25 us copy of the deck the run took 20333 Newton iterations against 38812, so the work of
the run was about halved. The whole bench took 9.1 CPU minutes against 14.3 on the same loaded
machine. The loop settled in 1.242 us against 0.807 us, with a final error of 5.30 ps against
2.72 ps and a model error of 4.18 % against 3.43 %. Its phase error stood still for up to 25
reference cycles at a time and then jumped by a few picoseconds.

The cause is the oscillator. `lock.div_period_dev_ps` rose from 0.95 to 15.9 ps, so the
XSPICE oscillator placed its DIV edges up to 16 ps away from the fitted period. Its free run
(256 ns at a fixed Vd) gave the largest period error below for each setting.

| trtol | Step cap | Largest error | Largest error after the first period |
|-------|----------|---------------|--------------------------------------|
| 1     | 193 ps   | 0.95 ps       | 0.95 ps                              |
| 1     | 100 ps   | 0.80 ps       | 0.80 ps                              |
| 7     | 497 ps   | 15.9 ps       | 15.9 ps                              |
| 7     | 193 ps   | 16.0 ps       | 16.0 ps                              |
| 7     | 150 ps   | 10.9 ps       | 6.5 ps                               |
| 7     | 127 ps   | 11.0 ps       | 0.003 ps                             |
| 7     | 100 ps   | 2.5 ps        | 0.05 ps                              |

The error does not fall steadily with the cap, and the first period, which sets the step that
the model is given, is worst. The settling run was then repeated at trtol 7 with the cap of
127 ps, whose free run holds the period to 0.003 ps after the first. It took about 17 000 time
points a microsecond against 30 000. The error fell from 204 ps to -32.8 ps at 0.36 us and then
stood at -24.7 ps for 40 reference cycles before it jumped to -17.4 ps, so the transistor
detector and pump also lose the small charge of a 20 ps error at trtol 7. The run had not
settled at 1.14 us and was stopped there. The forced trtol of 1 and the cap of 193 ps were kept.

A trtol of 2 (`set xtrtol=2`, cap 193 ps) took 31950 iterations on the 0.25 us copy against
38812, 18 % fewer, which agrees with the earlier attempt in lock-cpu-trtol.md.
