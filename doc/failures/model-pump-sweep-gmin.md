# Pump sweep points that need gmin stepping

The model bench's pump sweep (`pump_deck`, 32 code and case points and two compliance sweeps of
19 points) takes 53 to 73 CPU seconds at tt, and the lock bench runs it again. Every one of its
70 points goes to dynamic gmin stepping after its direct Newton iterations fail, at about 400
iterations a point (27987 in all on 3002 equations, commit 7119bb2, schematic).

The direct step was tried on a copy with a compliance sweep in 10 mV steps at code 3, where each
point starts from its converged neighbour. Every point still needed gmin stepping with each of the
changes below.

| Change                                                    | Iterations for 12 points |
|-----------------------------------------------------------|--------------------------|
| none                                                      | 5269                     |
| itl2 of 100 or 200 in place of 30 (whole sweep)            | every point stepped      |
| abstol 1e-10, vntol 1e-5 or reltol 1e-4                    | 5269 to 5307             |
| rshunt of 1e10 or 1e9 in place of 1e11                     | 3341 to 3713             |
| pump inputs from fixed sources in place of the decoders    | 5269                     |
| CMFB or dump amplifier replaced by fixed sources           | 4921 to 5267             |
| one unit in place of eight                                 | 4596                     |
| pump bias replaced by fixed sources as well                | 2575, two points direct  |
| gminsteps=0 and srcsteps=0 (pseudo-transient start)        | 6637                     |

The bias block alone converges directly (188 iterations for 12 points), so the cause lies in the
pump, spread over its parts. No fix was found, and the sweep is unchanged.
