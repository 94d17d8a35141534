* The cells of bench wakeup
* node_mid_core, extracted by Magic
