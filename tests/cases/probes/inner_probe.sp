probe case: a deck that reads two nets inside drawn cells and two at ports
.include ../spice/siatra_top.spice
xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top
.control
op
print v(xdut.vg) v(xdut.xbuf.tail) v(xdut.xcore.xrx_series_n1) v(xdut.txs)
.endc
.end
