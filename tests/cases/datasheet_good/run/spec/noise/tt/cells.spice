* The cells of bench noise
* bias_gen
