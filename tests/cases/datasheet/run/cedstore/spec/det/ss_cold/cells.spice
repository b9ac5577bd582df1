* The cells of bench det
* cedstore_cmp
