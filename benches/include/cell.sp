* Randles bench cell: 1k solution between CE and RE, Ru to the double layer, 2.6u parallel 1meg to WE

* faradaic source sized so that the total WE current at DC is v(set) in amperes
.subckt randles_held ce re we set
Rsol ce re 1k
Ru re dl {ru}
Cdl we dl 2.6u
Rct we dl 1meg
Bfar we dl I = v(set) - v(we, dl) / 1meg
.ends

* faradaic source of fixed value, for transients
.subckt randles ce re we
Rsol ce re 1k
Ru re dl {ru}
Cdl we dl 2.6u
Rct we dl 1meg
Ifar we dl {ifar}
.ends
