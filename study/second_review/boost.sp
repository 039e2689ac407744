diode stack voltage at normal and boosted feed
.include corner_CORNER.inc

* NORMAL STACK AT 15 uA AND 87 uA
ia 0 a 15u
xa1 a a ma 0 sg13_hv_nmos w=340u l=1u ng=10
xa2 ma ma 0 0 sg13_hv_nmos w=340u l=1u ng=10
ib 0 b 87u
xb1 b b mb 0 sg13_hv_nmos w=340u l=1u ng=10
xb2 mb mb 0 0 sg13_hv_nmos w=340u l=1u ng=10

* STACK WIDENED BY 87/15 AT 87 uA
ic 0 c 87u
xc1 c c mc 0 sg13_hv_nmos w=1972u l=1u ng=58
xc2 mc mc 0 0 sg13_hv_nmos w=1972u l=1u ng=58

* INTEGER UNITS, 6 x 340 um AT 90 uA
id 0 d 90u
xd1 d d md 0 sg13_hv_nmos w=340u l=1u ng=10 m=6
xd2 md md 0 0 sg13_hv_nmos w=340u l=1u ng=10 m=6

.control
set num_threads=1
op
let rise_plain = v(b) - v(a)
let rise_wide = v(c) - v(a)
let rise_units = v(d) - v(a)
print v(a) v(b) v(c) v(d) rise_plain rise_wide rise_units
.endc
.end
