* The cells of bench wake
* bias_gen
