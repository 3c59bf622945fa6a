# Leading PFD pulse ended late

With DIV 200 ps away from REF the leading output pulse was 11 to 18% longer than the input offset. The lagging path's short pulse had not settled before the reset (its Y keeper, the UPI node behind the UPB pass gate and the 40 fF output were still rising), so it cleared sooner than the leading path. The output inverter and drivers were made stronger, the evaluation stack was turned over so that a clear isolates Y, the Y pull-up was widened and the keepers lengthened, and the reset C-element now senses Y through its own inverters.
