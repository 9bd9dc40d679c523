* Osalume bench supply and bias current

vdd vdd 0 {vdd}

* 10 uA into ibias, with the source's own resistance and capacitance
ib 0 ibias 10u
rib ibias 0 10meg
cib ibias 0 1p
