* The cells of bench ratio_input_modulator
