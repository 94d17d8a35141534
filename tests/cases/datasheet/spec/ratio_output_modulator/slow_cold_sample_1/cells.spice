* The cells of bench ratio_output_modulator
