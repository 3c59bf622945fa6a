# Detector and pump run with device bypass

The run of the detector and pump in lock (`lock_deck` of benches/model.py, 12 reference cycles
at trtol 1 and a 50 ps step cap) takes about 50 CPU seconds in the model bench and again in the
lock bench. It was repeated at tt with `bypass=1` added to its options (commit 7119bb2,
schematic). It took 45 CPU seconds against 49 to 53 for the unchanged deck on the same loaded
machine, which is within the spread of the load. The reset pulse moved from 273.788 to 273.709 ps
and the larger residue from 0.0463 to 0.0323 fC. The residue is a difference of two charges of
about 40 fC each, so bypass moves it by a third for no saving, and the deck was left as it was.
