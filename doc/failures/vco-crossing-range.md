# Band range missed at the passive crossings

The first bank (25 fF unit, band centres 4.71 to 5.28 GHz at tt) covered 4.90 to 5.10 GHz at tt, ss
and ff, but not at the crossings where the MIM corner runs against the transistors. Its lowest
frequency was 4.972 GHz at ssrlow and its highest 5.069 GHz at ffrhigh, because the MIM spread of
about 11.5 % moves the tank by about 5 %. The bank unit was enlarged to 31 fF and the fixed
capacitor reduced, so the band centres now span about 4.63 to 5.36 GHz at tt.
