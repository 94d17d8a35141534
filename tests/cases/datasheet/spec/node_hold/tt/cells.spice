* The cells of bench node_hold
* node_mid_core, extracted by Magic
