* two uses of a parameterized cell: the second sets a length under the hv minimum
.subckt rules_params in out vdd vss
Xok   in  out vdd vss rules_pair ll=1u
Xbad  in  out vdd vss rules_pair ll=0.2u
.ends rules_params
