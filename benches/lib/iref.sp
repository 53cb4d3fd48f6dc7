* Bias reference, 10 uA into the iref pin from a source of finite output impedance
.subckt iref_src vdd iref
Iref vdd iref 10u
Rout iref vdd 1meg
Cout iref vdd 1p
.ends iref_src
