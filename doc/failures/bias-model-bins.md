# Device geometries rejected by the models at ss and ff

An nfet_01v8 with 3 um fingers at 0.15 um length and a pfet_01v8 of 0.42 x 20 um stopped the
operating point at ss and ff with a negative pclm or mobility in BSIM4's parameter check. The
divider's bottom switch was changed to two 4 um fingers and the start-up pull-up to 0.42 x 10 um,
and every corner and crossing now loads.
