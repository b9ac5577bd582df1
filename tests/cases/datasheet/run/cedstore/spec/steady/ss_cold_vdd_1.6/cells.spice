* The cells of bench steady
* cedstore_core, extracted by Magic
.subckt cedstore_core rail clk en store vss
.ends
