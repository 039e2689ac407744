deck with a copy of tia_loop under a name of the side-by-side copies, with the stepped copy's file
.include $ROOT/build/benches/xtia.nodeset
x6k25 in0 oa0 ob0 pd vdd 0 0 0 vdd 0 tia_loop
.end
