"""javboost: measurement and model code of the 6.5 V program-voltage generator."""
