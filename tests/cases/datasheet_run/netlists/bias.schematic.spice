.subckt bias a b
.ends bias
