stress case
.include cells.spice
x1 n1 n2 n3 0 block
.end
