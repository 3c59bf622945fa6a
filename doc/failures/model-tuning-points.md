# Fewer tuning points beyond the control range

Most of the model bench's time goes to its tuning table: 97 oscillator runs of about 2.2 CPU
seconds each at tt, of which 48 are the rails and Vd = 0 of every band. The bands that hold the
target get 13 points each, four of them beyond the control range (-0.9, -0.6, +0.6 and +0.9 V).
The model's start-up and step runs were repeated on the parameter file of a tt run of commit
7119bb2 (schematic) with those points left out, which gives the figures below.

| Points left out | settle_us | startup_us | Runs saved at tt |
|-----------------|-----------|------------|------------------|
| none            | 2.2013    | 28.864     | 0                |
| -0.6 and +0.6 V | 2.2013    | 28.864     | 6                |
| -0.9 and +0.9 V | 2.2141    | 28.864     | 6                |
| all four        | 2.2205    | 28.864     | 12                |

The step runs from Vd = +-0.35 V reach beyond 0.6 V, so the outer points set part of the settling
figure. Leaving out +-0.6 V alone kept every figure but saves about 13 CPU seconds of some 350,
less than the spread of the load, and the table was left as it was.
