* A level above a listed cell, and the cell's own copy, which the listed netlist replaces
.subckt outer a b
x1 a b inner
.ends outer

.subckt inner a b
r1 a b 2k
.ends inner

.control
echo level control from $ROOT
.endc
