deck with the stepped copy's name under the file of the side-by-side copies
.include $ROOT/build/benches/tia.nodeset
xtia in out pd 0 0 vdd 0 tia
.end
