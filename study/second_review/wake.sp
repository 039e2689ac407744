vref stack, filter and hold switch through power-down and release
.include corner_{corner}.inc

* FEED FROM THE REFERENCE
* Normal feed returns at tfeed. The window boost comes from the reference too, so it only flows once the feed is back.
ifeed 0 vstack pwl(0 {iinit} {tpd} {iinit} {tpd1} 0 {tfeed} 0 {tfeed1} 15u)
iboost 0 vstack pwl(0 0 {tbon} 0 {tbon1} {iboost} {twoff} {iboost} {twoff1} 0)

* STACK
xtop vstack vstack mid 0 sg13_hv_nmos w=340u l=1u ng=10
xbot mid mid 0 0 sg13_hv_nmos w=340u l=1u ng=10

* PARALLEL STACK DEVICES FOR THE WINDOW
xtopx dtop vstack mid 0 sg13_hv_nmos w={wx}u l=1u ng={ngx}
xbotx dbot mid 0 0 sg13_hv_nmos w={wx}u l=1u ng={ngx}
swtop dtop vstack win 0 swon
swbot dbot mid win 0 swon

* FILTER, BYPASS AND HOLD
xr vstack vref 0 rppd w=1u l=97u
sbyp vstack vref win 0 swon
shold vref vcap hold 0 swon
xcap vcap 0 cap_cmim w=115.5u l=115.5u

* CONTROLS
vwin win 0 pwl(0 0 {twon} 0 {twon1} 1 {twoff} 1 {twoff1} 0)
vhold hold 0 pwl(0 1 {tpd} 1 {tpd1} 0 {thold} 0 {thold1} 1)
.model swon sw vt=0.5 vh=0.1 ron=500 roff=1e12

.control
set num_threads=1
set wr_singlescale
tran 2n {tstop}
wrdata {out} v(vref) v(vstack) v(vcap)
.endc
.end
