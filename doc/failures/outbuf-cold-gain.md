# No full-rate gain at ss and -40 C

At sscold the self-biased inverters sit at a trip point where both devices have little overdrive
at 1.71 V, so each stage has a gain near one at 5 GHz and the third stage never toggles. Low-threshold
PMOS of 0.35 um in the first two stages, an equal p/n ratio in the first three stages, and a first
stage of twice the width each left the full-rate output missing edges there. This is open; a CML
gain stage ahead of the inverters, or a wider swing into them, is the remaining fix.
