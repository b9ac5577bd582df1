* The cells of bench overhead
* cedstore_bias
