* The cells of bench stopband
* node_mid_core, extracted by Magic
