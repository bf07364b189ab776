* The cells of bench macro
* canvell_core, extracted by Magic
