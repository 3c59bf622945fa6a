# Feedthrough from the idle input pair

With HALF = 0 the idle 2.5 GHz pair still couples into the shared loads, so alternate 5 GHz periods
differ in duty by about 2.5 %. Lifting the idle common source to VDD made the pair conduct backwards
from source to the low load node and raised this to 3.2 %, so it was removed. The mean duty is within
limits, but the alternation remains and is listed as open.
