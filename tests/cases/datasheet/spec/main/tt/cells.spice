* The cells of bench main
* node_mid_core, extracted by Magic
