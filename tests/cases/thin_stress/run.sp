* thin-oxide stress case
.include cells.spice
xdut IN SLP OUT VB 0 top
.end
