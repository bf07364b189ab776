* The cells of bench leak
* bias_gen
