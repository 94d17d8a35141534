* The cells of bench thd
* node_mid_core, extracted by Magic
