* The cells of bench hold
* node_mid_core, extracted by Magic
