# Recalibration slip case that passed without the pull-in bound

The first version of the recal_slip case held the control and slipped the oscillator by 2500 ppm
from lock through the search that the loss started, and ended the slip 2 us into the pull-in
that followed. It passed on the logic without the pull-in bound as well. With the typed tt figures
the search under the slip kept band 9, the band of the first lock, and the loop locked 1 us after
the slip ended, even when the slip was held for 20 us of pull-in with Vd at 1.7 V. A 2500 ppm
offset is 12.5 MHz, a quarter of a band step, so the search can keep at most the neighbour band,
whose lock point the pump still reaches.

The case now holds the slip through the whole pull-in after that search, which cannot lock, and
requires the sequencer to leave it for a new search within the 26.2 us bound. The slip ends as
that search starts, and lock on the band nearest the target is then expected. The logic without
the bound misses the case at that check (`pull-in not left for a new search within its
time-out`), and the bounded logic passes it.

On the model files of commit 58aecf3 bands 8 and 9 lie 22.0 and 25.3 MHz from the target at tt,
well within one count (9.77 MHz) of each other, and the search after the slip kept band 9, so the
case missed at its last check (`band 9 in use, 8 nearest the target`). The search compares counts,
not frequencies, and promises the nearest band to within one count, which the oscillator's lock
window already allows for. The start and recal_slip cases therefore accept a band whose distance
from the target exceeds the nearest band's by less than one count. A band a step further off
still fails them.
