* signal source impedance
Rsource iin vss 2meg
Csource iin vss 0.5p
