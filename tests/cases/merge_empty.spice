* cell
.subckt cell A
.ends cell
