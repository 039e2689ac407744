deck with a copy of tia that the nodeset file does not cover
.include $ROOT/build/benches/tia.nodeset
x100k in out pd 0 0 vdd 0 tia
.end
