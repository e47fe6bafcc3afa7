* The cells of bench sfdr
* righolt_stage1, extracted by Magic
.subckt righolt_stage1 A B
.ends
