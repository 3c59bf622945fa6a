# Duty cycle of the open inverter chain at 5 GHz

Without correction the chain gave 41.8 % on both outputs at tt, and a 2 um change of one PMOS width
moved it to 57 %, because no stage before the drivers swings rail to rail at 5 GHz. Each output is now
averaged, compared with VDD/2 and fed back as a bias current into its AC-coupled input, and the first
three inverters use low-threshold NMOS so that their trip points and gain match.
