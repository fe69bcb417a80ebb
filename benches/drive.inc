.include $ROOT/benches/sources.inc

* bias reference with its 500 Meg output resistance
Ibias vdd ibias 1u
Rbias vdd ibias 500meg

* enable through 1k, on
Ven en_source 0 {vdd}
Ren en_source en 1k
