* The cells of bench passband
* node_mid_core, extracted by Magic
