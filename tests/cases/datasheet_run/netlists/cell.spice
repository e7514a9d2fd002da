* cell, extracted by the project
.subckt cell a b
.ends cell
