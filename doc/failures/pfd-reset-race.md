# PFD reset released before both paths had cleared

A NOR of the two evaluation nodes ended the reset as soon as the faster path had cleared, and the leading path then lost the race against its own keeper and cleared about 100 ps late. This raised the detector gain by about 45%. The reset is now a C-element, which is released only when both paths have cleared.
