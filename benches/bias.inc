* the host's bias sink: its current is the host's, so it carries no mismatch of its own here,
* only the 107 Mohm output resistance of the first cut's 2/4 um NMOS mirror at 100 nA and 0.8 V
ihost ibias 0 {ibias}
rhost ibias 0 107meg
chost ibias 0 2f
