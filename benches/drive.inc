.include $ROOT/benches/sources.inc

* bias reference with its 500 Meg output resistance
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* Newton starts near the bias levels, since a cut switch between the ideal source and
* NBIAS sends the pin far from them on the way otherwise.
.nodeset v(ibias)=0.8 v(xdut.nbias)=0.8

* enable through 1k, on
Ven en_source 0 {vdd}
Ren en_source en 1k
