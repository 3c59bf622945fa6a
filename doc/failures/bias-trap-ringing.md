# Trapezoidal ringing in the start-up run

With trapezoidal integration the output currents of the enable case alternated by about 1.5 % from
one time point to the next after start-up, which kept them outside the 2 % band. The start-up decks
now use Gear integration, because they measure settling and not frequency, and the ringing is gone.
