* catchzero search_fine: the offset search on transistors at +2.2 mV of bridge offset, which ends in the fine range
.include $ROOT/catchzero.spice
.param offset = 2.2m
.csparam stop = 160u
.include $ROOT/benches/search_drive.inc
.end
