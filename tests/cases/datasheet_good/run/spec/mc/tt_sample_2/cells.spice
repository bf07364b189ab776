* The cells of bench mc
* bias_gen
