# Varactor bias at the small-signal knee was off centre

Biasing both varactor groups at the small-signal knee of +0.3 V left the steepest point of the large-signal tuning curve away from Vd = 0, because the tank swing spreads the C-V curve unevenly. Kvco at the two ends of the lock window then differed by a quarter. The groups are now biased at +0.2 V (group A) and +0.45 V (group B) gate to well, which centres the curve at tt and flattens it by spreading the two knees.
