# Cascode nodes resting at the output voltage

With the outputs held at Vd = +0.35 V, the chopped charge per cycle is 3.4 % short at tt and 9.3 %
short at ss, which the loop turns into a static phase error of about 9 ps at tt and well over
15 ps at ss. An idle cascode node settles near the cascode cut-off, but the high output holds it up
through the cascode and the low output lets it fall further. So the node voltage at turn-on, and the
charge it draws, follow the output. Delaying the dump lines to get make-before-break steering cut the
error at tt to 2.7 % but raised it at ss to 11.2 %, and lifting VBPC reversed its sign at tt, so
neither change was kept. The fix needs the cascode cut-off above the whole output range.
