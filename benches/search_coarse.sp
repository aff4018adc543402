* catchzero search_coarse: the offset search on transistors at -10 mV of bridge offset, in the coarse range
.include $ROOT/catchzero.spice
.param offset = -10m
.csparam stop = 75u
.include $ROOT/benches/search_drive.inc
.end
