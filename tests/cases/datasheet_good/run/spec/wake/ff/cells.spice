* The cells of bench wake
* canvell_core, extracted by Magic
