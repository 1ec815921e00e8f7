"""The bhasar converter model, its block simulations and its measurements."""
