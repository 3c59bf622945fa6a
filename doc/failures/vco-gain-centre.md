# Band half width against a 150 MHz/V centre

Each band must tune at least 60 MHz either side of its middle, and this holds for the lowest band
at ss as well, whose middle sits near 4.46 GHz. The tuning gain of a fixed varactor scales with
the cube of the frequency, so that band has only 0.71 of the gain it would have at 5.0 GHz. A
60 MHz half width there needs about 211 MHz/V at 5.0 GHz, above the 187.5 MHz/V that a 150 MHz/V
centre allows with +-25 %. The centre was moved to 200 MHz/V, and the pump's ICP code 2 (150 uA)
keeps Icp x Kvco at the loop's 30 mA MHz/V.
