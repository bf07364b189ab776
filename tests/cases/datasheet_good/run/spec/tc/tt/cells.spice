* The cells of bench tc
* canvell_core, extracted by Magic
