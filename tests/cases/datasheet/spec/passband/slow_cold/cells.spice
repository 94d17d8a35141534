* The cells of bench passband
